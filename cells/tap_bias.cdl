* tap_bias.cdl   well taps and MOS decoupling of the T track
.SUBCKT tap_bias T VDD VSS
*.PININFO T:B VDD:B VSS:B
MN0 VSS T VSS VSS sg13_lv_nmos m=1 w=9.06u l=2.0u ng=6
MP0 T VSS T VDD sg13_lv_pmos m=1 w=6.93u l=2.0u ng=6
.ENDS
