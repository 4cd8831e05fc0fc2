library (probe) {
  cell (sttl_sense_x1) {
    pin (E_B) {
      direction : input ;
      timing () {
        related_pin : "E" ;
        timing_type : setup_falling ;
        rise_constraint (scalar) { values ("1.25") ; }
      }
    }
  }
}
