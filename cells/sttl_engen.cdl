* sttl_engen.cdl   enable generate, done on exactly one decided output
.SUBCKT sttl_engen Q Q_B EO EO_B T VDD VSS
*.PININFO Q:I Q_B:I EO:O EO_B:O T:B VDD:B VSS:B
* NR = Q nor Q_B
MN1 NR Q VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN2 NR Q_B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MP1 NR Q X1 VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP2 X1 Q_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
* EO = not (Q and Q_B or NR)
MN3 EO NR VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN4 EO Q X2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN5 X2 Q_B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MP3 EO NR PY VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP4 PY Q VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP5 PY Q_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
* ND = Q nand Q_B
MN6 X3 Q VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN7 ND Q_B X3 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MP6 ND Q VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP7 ND Q_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
* EO_B = not ((Q or Q_B) and ND)
MN8 EO_B ND NZ VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN9 NZ Q VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN10 NZ Q_B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MP8 EO_B ND VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP9 EO_B Q X4 VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP10 X4 Q_B VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
.ENDS
