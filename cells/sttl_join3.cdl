* sttl_join3.cdl   completion join, one NAND3 stage per output
.SUBCKT sttl_join3 D1 D2 D3 J J_B T VDD VSS
*.PININFO D1:I D2:I D3:I J:O J_B:O T:B VDD:B VSS:B
* J = not (D1 and D2 and D3)
MN1 X1 D1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MN2 X2 D2 X1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MN3 J D3 X2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MP1 J D1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP2 J D2 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP3 J D3 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
* NJ, the same NAND for J_B
MN4 X3 D1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MN5 X4 D2 X3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MN6 NJ D3 X4 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MP4 NJ D1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP5 NJ D2 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP6 NJ D3 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
* J_B = not NJ
MN7 J_B NJ VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MP7 J_B NJ VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
.ENDS
