.subckt unit_pair A B VSS G
XM1 A G VSS VSS sg13_lv_nmos w=1u l=40u ng=1 m=1
XM2 A G VSS VSS sg13_lv_nmos w=1u l=40u ng=1 m=1
XM3 B G VSS VSS sg13_lv_nmos
+ w=1u l=40u ng=1 m=1
XM4 B B VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
.ends
