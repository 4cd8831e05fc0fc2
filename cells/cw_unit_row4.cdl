* cw_unit_row4.cdl   test row of four abutted unit tiles
.SUBCKT cw_unit_row4 P0 P1 P2 P3 N T VDD VSS
*.PININFO P0:I P1:I P2:I P3:I N:B T:B VDD:B VSS:B
X0 P0 N T VDD VSS cw_unit
X1 P1 N T VDD VSS cw_unit
X2 P2 N T VDD VSS cw_unit
X3 P3 N T VDD VSS cw_unit
.ENDS
