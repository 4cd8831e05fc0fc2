* no_subckt.cdl   devices without a subcircuit line
MN0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
