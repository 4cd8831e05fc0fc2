* fill_bias_1.cdl   filler of one site
.SUBCKT fill_bias_1 T VDD VSS
*.PININFO T:B VDD:B VSS:B
.ENDS
