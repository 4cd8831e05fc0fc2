* continued.cdl   port list carried on a continuation line
.SUBCKT probe A B
+ T VDD VSS
*.PININFO A:I B:I T:B VDD:B VSS:B
MN0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ENDS
