* fn_reset.cdl   floating-node reset switch, CMOS transmission gate
.SUBCKT fn_reset N T R R_B VDD VSS
*.PININFO N:B T:B R:I R_B:I VDD:B VSS:B
XMN N R T VSS sg13_lv_nmos w=4.08u l=0.13u ng=12 m=1
XMP N R_B T VDD sg13_lv_pmos w=18u l=0.13u ng=12 m=1
.ENDS
