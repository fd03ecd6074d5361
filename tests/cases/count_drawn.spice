* unit_pair in the form that Magic extracts, written by hand for the tests
.subckt other A
X0 A A 0 0 sg13_lv_nmos w=1u l=1u
.ends
.subckt unit_pair A B VSS G
X0 A G VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=40u
X1 B B VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8u
X2 A G VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u
+ w=1u l=40u
X3 B G VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=40u
C0 A VSS 1.2f
.ends
