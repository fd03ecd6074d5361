v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS DIODE AND MIRROR} -20 60 0 0 0.3 0.3 {}
T {W 1 um, L 16 um in strong inversion. The mirror drain sits
0.45 V above the diode, and a weak-inversion device (L 4 um)
copied 1 uA as 1.15 uA there. This pair stays within 3 %.} -20 250 0 0 0.3 0.3 {}
T {VBP DIODE, 8 UNITS} -20 -170 0 0 0.3 0.3 {}
T {PMOS unit W 2 um, L 8 um at 125 nA, used for every copy from vbp
(8 in each diode, 16 in the tail, 12 in M7, 1 in the DAC reference).
gm/Id near 15 keeps the tail in saturation down to 0.15 V and
gives the single DAC reference unit about 1 % current sigma.} -20 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -300 -180 0 0 {name=p5 lab=VBP2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M1 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 150 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M2 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 1 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 180 150 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 220 180 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 150 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -80 0 0 {name=MP2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -110 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 140 -50 0 1 {name=l15 lab=VBP}
C {devices/lab_pin.sym} 140 -80 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -80 0 0 {name=MP3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -110 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 260 -50 0 1 {name=l19 lab=VBP}
C {devices/lab_pin.sym} 260 -80 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -80 0 0 {name=MP4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -110 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 340 -80 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l23 lab=VBP}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -80 0 0 {name=MP5 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -110 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 460 -80 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l27 lab=VBP}
C {devices/lab_pin.sym} 500 -80 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=MP6 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l31 lab=VBP}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -80 0 0 {name=MP7 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -110 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 740 -50 0 1 {name=l35 lab=VBP}
C {devices/lab_pin.sym} 740 -80 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -80 0 0 {name=MP8 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -110 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l39 lab=VBP}
C {devices/lab_pin.sym} 860 -80 0 1 {name=l40 lab=VDD}
T {VBP2 DIODE, 8 UNITS, FOR M7 ALONE} 1000 -170 0 0 0.3 0.3 {}
T {M7 has a bias line of its own. On the shared vbp, o2's swing reached
the tail current through the gate capacitance of M7, the mirror pole
turned the tail step into a kick on n2, and the comparator
oscillated within 1 mV of its trip point. The second copy costs 1 uA.} 1000 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M2B l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 1 {name=l41 lab=VBP2}
C {devices/lab_pin.sym} 380 150 0 0 {name=l42 lab=IBIAS}
C {devices/lab_pin.sym} 420 180 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 420 150 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -80 0 0 {name=MQ1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l46 lab=VBP2}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l47 lab=VBP2}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -80 0 0 {name=MQ2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 -110 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1100 -80 0 0 {name=l50 lab=VBP2}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=l51 lab=VBP2}
C {devices/lab_pin.sym} 1140 -80 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -80 0 0 {name=MQ3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l54 lab=VBP2}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l55 lab=VBP2}
C {devices/lab_pin.sym} 1260 -80 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -80 0 0 {name=MQ4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -110 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1340 -80 0 0 {name=l58 lab=VBP2}
C {devices/lab_pin.sym} 1380 -50 0 1 {name=l59 lab=VBP2}
C {devices/lab_pin.sym} 1380 -80 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -80 0 0 {name=MQ5 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 -110 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1460 -80 0 0 {name=l62 lab=VBP2}
C {devices/lab_pin.sym} 1500 -50 0 1 {name=l63 lab=VBP2}
C {devices/lab_pin.sym} 1500 -80 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -80 0 0 {name=MQ6 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l66 lab=VBP2}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l67 lab=VBP2}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -80 0 0 {name=MQ7 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 -110 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1700 -80 0 0 {name=l70 lab=VBP2}
C {devices/lab_pin.sym} 1740 -50 0 1 {name=l71 lab=VBP2}
C {devices/lab_pin.sym} 1740 -80 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -80 0 0 {name=MQ8 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 -110 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l74 lab=VBP2}
C {devices/lab_pin.sym} 1860 -50 0 1 {name=l75 lab=VBP2}
C {devices/lab_pin.sym} 1860 -80 0 1 {name=l76 lab=VDD}
T {DUMMIES} 600 60 0 0 0.3 0.3 {}
T {One dummy at each end of the NMOS stack and of each PMOS group,
so every matched device sees the same neighbours. Gate, drain and
source sit on the rail, so LVS drops them, but the device count
still needs them here.} 600 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MDN1 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 580 150 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 620 180 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 620 150 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MDN2 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 780 150 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 820 180 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 820 150 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MDP1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -500 0 0 {name=MDP2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -530 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 100 -500 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 140 -470 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 140 -500 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MDQ1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -500 0 0 {name=MDQ2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 -530 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1100 -500 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1140 -470 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1140 -500 0 1 {name=l100 lab=VDD}
T {VBP GROUP DUMMIES} -20 -590 0 0 0.3 0.3 {}
T {VBP2 GROUP DUMMIES} 1000 -590 0 0 0.3 0.3 {}
