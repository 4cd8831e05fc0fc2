* t_bias.cdl   rppd divider that drives the T track
.SUBCKT t_bias T VDD VSS
*.PININFO T:B VDD:B VSS:B
R1 VDD T VDD rppd w=0.66u l=155u m=1
R2 T N1 VDD rppd w=0.66u l=155u m=1
R3 N1 N2 VSS rppd w=0.66u l=155u m=1
R4 N2 VSS VSS rppd w=0.66u l=155u m=1
.ENDS
