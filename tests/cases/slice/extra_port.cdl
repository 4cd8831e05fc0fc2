* extra_port.cdl   fill_bias_1 with a port that its LEF does not have
.SUBCKT fill_bias_1 A T VDD VSS
*.PININFO A:B T:B VDD:B VSS:B
.ENDS
