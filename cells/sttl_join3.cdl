* sttl_join3.cdl   completion join, NAND of three done inputs and an inverter
.SUBCKT sttl_join3 D1 D2 D3 J J_B T VDD VSS
*.PININFO D1:I D2:I D3:I J:O J_B:O T:B VDD:B VSS:B
MN1 J D3 n2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MN2 n2 D2 n1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MN3 n1 D1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MP1 J D1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP2 J D2 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP3 J D3 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MN4 J_B J VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MP4 J_B J VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
.ENDS
