* fill_bias_2.cdl   filler of two sites
.SUBCKT fill_bias_2 T VDD VSS
*.PININFO T:B VDD:B VSS:B
.ENDS
