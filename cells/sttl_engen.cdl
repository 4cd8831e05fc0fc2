* sttl_engen.cdl   enable generate, NAND of Q and Q_B and an inverter
.SUBCKT sttl_engen Q Q_B EO EO_B T VDD VSS
*.PININFO Q:I Q_B:I EO:O EO_B:O T:B VDD:B VSS:B
MN1 EO_B Q_B n1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN2 n1 Q VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MP1 EO_B Q VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP2 EO_B Q_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MN3 EO EO_B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MP3 EO EO_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
.ENDS
