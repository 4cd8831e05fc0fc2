* fn_reset.cdl   floating-node reset switch with charge-cancelling dummies
.SUBCKT fn_reset N T R R_B VDD VSS
*.PININFO N:B T:B R:I R_B:I VDD:B VSS:B
MP0 N R_B T VDD sg13_lv_pmos m=1 w=36.00u l=130.00n ng=24
MP1 N R N VDD sg13_lv_pmos m=1 w=18.00u l=130.00n ng=12
MP2 T R T VDD sg13_lv_pmos m=1 w=18.00u l=130.00n ng=12
.ENDS
