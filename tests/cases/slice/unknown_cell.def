# unknown_cell.def   a filler and a cell that no LEF holds
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_fillers ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1440 5040 ) ;
ROW row0 udtally_site 0 0 N DO 3 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
- fill_a fill_bias_2 + FIXED ( 0 0 ) N ;
- fill_b no_such_cell + FIXED ( 960 0 ) N ;
END COMPONENTS
END DESIGN
