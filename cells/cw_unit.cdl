* cw_unit.cdl   unit weight tile, two MIM squares in parallel
.SUBCKT cw_unit P N T VDD VSS
*.PININFO P:I N:B T:B VDD:B VSS:B
C0 N P cap_cmim w=2.4u l=2.4u m=1
C1 N P cap_cmim w=2.4u l=2.4u m=1
.ENDS
