* cw_unit_row4.cdl   test row of four abutted unit tiles
.SUBCKT cw_unit_row4 P0 P1 P2 P3 N T VDD VSS
*.PININFO P0:I P1:I P2:I P3:I N:B T:B VDD:B VSS:B
C0 N P0 cap_cmim w=2.4u l=2.4u m=1
C1 N P0 cap_cmim w=2.4u l=2.4u m=1
C2 N P1 cap_cmim w=2.4u l=2.4u m=1
C3 N P1 cap_cmim w=2.4u l=2.4u m=1
C4 N P2 cap_cmim w=2.4u l=2.4u m=1
C5 N P2 cap_cmim w=2.4u l=2.4u m=1
C6 N P3 cap_cmim w=2.4u l=2.4u m=1
C7 N P3 cap_cmim w=2.4u l=2.4u m=1
.ENDS
