* sttl_slice, a two-tile node of each kind written for the hand check tests
.subckt sttl_slice E TAIL R R_B PHI_P TH_P D2 D3 Q Q_B EO_B J J_B VDD VSS
X0 phi PHI_P cap_cmim l=2.4u w=2.4u
X1 phi PHI_P cap_cmim l=2.4u w=2.4u
X2 phi VSS cap_cmim l=2.4u w=2.4u
X3 phi VSS cap_cmim l=2.4u w=2.4u
X4 th TH_P cap_cmim l=2.4u w=2.4u
X5 th TH_P cap_cmim l=2.4u w=2.4u
X6 th VSS cap_cmim l=2.4u w=2.4u
X7 th VSS cap_cmim l=2.4u w=2.4u
X8 sense_s phi xsense_dp VSS sg13_lv_nmos w=1u l=0.25u
Cw0 PHI_P phi 5.0e-16
Cw1 phi VSS 1.0e-14
Cw2 phi th 3.0e-15
Cw3 th VSS 2.0e-14
Cw4 J th 1.0e-15
.ends
