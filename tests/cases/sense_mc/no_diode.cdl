* no_diode.cdl   sense gate whose TH-side load is not diode-connected
.SUBCKT sttl_sense_x1 PHI TH E E_B Q Q_B S T VDD VSS
MI1 DP PHI S VSS sg13_lv_nmos w=8u l=0.5u ng=8 m=1
MI2 DT TH S VSS sg13_lv_nmos w=8u l=0.5u ng=8 m=1
MT S E_B VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
MD1 DP DP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=4 m=1
MD2 DT DP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=4 m=1
MM1 A DP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=8 m=1
MM2 B DT VDD VDD sg13_lv_pmos w=8u l=0.5u ng=8 m=1
.ENDS
