* Two subcircuits for the transistor count: top holds 6 gates (one, two multiples, three fingers)
.subckt other A B
M1 A B 0 0 sg13_lv_nmos w=1u l=1u
.ends
.subckt top A B VDD
X0 A B 0 0 sg13_lv_nmos w=0.3u l=0.13u
X1 A B VDD VDD sg13_lv_pmos w=0.5u
+ l=0.13u m=2
XR1 A B rppd w=1u l=2u
XD A 0 dantenna l=0.45u w=0.45u
X2 A B 0 0 sg13_lv_nmos w=0.3u l=0.13u nf=3
.ends
