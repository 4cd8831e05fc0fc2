* sttl_sense_x1.cdl   STTL sense gate, clocked comparator with latch
.SUBCKT sttl_sense_x1 PHI TH E E_B Q Q_B S T VDD VSS
*.PININFO PHI:I TH:I E:I E_B:I Q:O Q_B:O S:B T:B VDD:B VSS:B
* input pair, interdigitated about a common centroid
MI1 DP PHI S VSS sg13_lv_nmos w=16u l=0.25u ng=16 m=1
MI2 DT TH S VSS sg13_lv_nmos w=16u l=0.25u ng=16 m=1
* end dummies of the input island, every terminal on S
MDM1 S S S VSS sg13_lv_nmos w=1u l=0.25u ng=1 m=1
MDM2 S S S VSS sg13_lv_nmos w=1u l=0.25u ng=1 m=1
* tail switch, long so that it limits the current at high common mode
MT S E_B VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1 m=1
* diode loads and their mirrors into A and B
MD1 DP DP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=4 m=1
MD2 DT DT VDD VDD sg13_lv_pmos w=4u l=0.5u ng=4 m=1
MM1 A DP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=8 m=1
MM2 B DT VDD VDD sg13_lv_pmos w=8u l=0.5u ng=8 m=1
* cross-coupled pair
MX1 A B VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 m=1
MX2 B A VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 m=1
* A and B held low while E is high
MH1 A E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MH2 B E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* output inverters
MNA Q_B A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MPA Q_B A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNB Q B VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MPB Q B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ENDS
