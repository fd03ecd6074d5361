v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAIL M5, 16 UNITS (2 uA)} -20 -520 0 0 0.3 0.3 {}
T {SECOND-STAGE SOURCE M7, 12 UNITS (1.5 uA) ON VBP2} 1780 -520 0 0 0.3 0.3 {}
T {INPUT PAIR, ABBA WITH DUMMIES} 280 -300 0 0 0.3 0.3 {}
T {W 14 um, L 2 um a side, as two fingers of 7 um each, placed
ABBA so the pair's centroids coincide. Each finger is its own
device, so it takes its own mismatch draw. gm/Id is 21.5 at 1 uA,
which puts the trim step Iu/gm1 near 0.76 mV. Cgd is 6.2 fF a side,
above the 5 fF aimed for, because the kit's overlap is 0.44 fF/um.
The pair's n-well is tied to its common source. A well at VDD
would add body effect and take M5 out of saturation when slow.
MDP1 and MDP2 are the end dummies, held off on cs.} 280 -260 0 0 0.3 0.3 {}
T {MIRROR LOAD, ABBA WITH DUMMIES} 280 70 0 0 0.3 0.3 {}
T {W 4 um, L 12 um a side, as two fingers of 2 um. This NMOS keeps
gds near 0.25 uS at 1 uA whatever its length, so the first stage
gives about 35 dB and the second stage supplies the rest. The long
channel holds Vgs near 0.31 V (M2 keeps 0.23 V at fast, hot,
tap 0.2 V) and makes the load's offset share about 0.5 mV.
MDN1 and MDN2 are the end dummies on VSS.} 280 240 0 0 0.3 0.3 {}
T {SECOND STAGE} 1080 70 0 0 0.3 0.3 {}
T {W 1.6 um, L 2 um. Its Vgs at 1.5 uA matches M3's at 1 uA
within 30 mV at every corner, so n1 and n2 sit together at the trip
point and the systematic offset stays under 0.5 mV. It adds 18 fF
to n2, well inside the 70 fF budget.} 1080 240 0 0 0.3 0.3 {}
T {TAIL ROW DUMMIES} -170 -360 0 0 0.3 0.3 {}
T {MDT1 and MDT2 end the row of tail units and the DAC's reference
copy, held off on VDD. No wire loads here: the drawn core's
extraction gives n1, n2 and o2 their wiring.} -170 -230 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -440 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -410 0 0 {name=p4 lab=INM}
C {devices/ipin.sym} -400 -380 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} -400 -350 0 0 {name=p6 lab=N1}
C {devices/iopin.sym} -400 -320 0 0 {name=p7 lab=N2}
C {devices/opin.sym} -400 -290 0 0 {name=p8 lab=O2}
C {devices/ipin.sym} -400 -260 0 0 {name=p9 lab=VBP2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=M5_1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l3 lab=cs}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -420 0 0 {name=M5_2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 130 -450 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 90 -420 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 130 -390 0 1 {name=l7 lab=cs}
C {devices/lab_pin.sym} 130 -420 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -420 0 0 {name=M5_3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 240 -450 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 240 -390 0 1 {name=l11 lab=cs}
C {devices/lab_pin.sym} 240 -420 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 -420 0 0 {name=M5_4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 350 -450 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 310 -420 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 350 -390 0 1 {name=l15 lab=cs}
C {devices/lab_pin.sym} 350 -420 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -420 0 0 {name=M5_5 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -450 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 460 -390 0 1 {name=l19 lab=cs}
C {devices/lab_pin.sym} 460 -420 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -420 0 0 {name=M5_6 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -450 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 530 -420 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 570 -390 0 1 {name=l23 lab=cs}
C {devices/lab_pin.sym} 570 -420 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -420 0 0 {name=M5_7 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -450 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 640 -420 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 680 -390 0 1 {name=l27 lab=cs}
C {devices/lab_pin.sym} 680 -420 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 770 -420 0 0 {name=M5_8 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 790 -450 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 750 -420 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 790 -390 0 1 {name=l31 lab=cs}
C {devices/lab_pin.sym} 790 -420 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -420 0 0 {name=M5_9 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -450 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 860 -420 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 900 -390 0 1 {name=l35 lab=cs}
C {devices/lab_pin.sym} 900 -420 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 -420 0 0 {name=M5_10 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1010 -450 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 970 -420 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 1010 -390 0 1 {name=l39 lab=cs}
C {devices/lab_pin.sym} 1010 -420 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -420 0 0 {name=M5_11 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=l43 lab=cs}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1210 -420 0 0 {name=M5_12 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 -450 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1190 -420 0 0 {name=l46 lab=VBP}
C {devices/lab_pin.sym} 1230 -390 0 1 {name=l47 lab=cs}
C {devices/lab_pin.sym} 1230 -420 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -420 0 0 {name=M5_13 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 -450 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1300 -420 0 0 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 1340 -390 0 1 {name=l51 lab=cs}
C {devices/lab_pin.sym} 1340 -420 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1430 -420 0 0 {name=M5_14 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1450 -450 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1410 -420 0 0 {name=l54 lab=VBP}
C {devices/lab_pin.sym} 1450 -390 0 1 {name=l55 lab=cs}
C {devices/lab_pin.sym} 1450 -420 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -420 0 0 {name=M5_15 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -450 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1520 -420 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 1560 -390 0 1 {name=l59 lab=cs}
C {devices/lab_pin.sym} 1560 -420 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -420 0 0 {name=M5_16 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 -450 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1630 -420 0 0 {name=l62 lab=VBP}
C {devices/lab_pin.sym} 1670 -390 0 1 {name=l63 lab=cs}
C {devices/lab_pin.sym} 1670 -420 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -420 0 0 {name=M7_1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l66 lab=VBP2}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l67 lab=O2}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1910 -420 0 0 {name=M7_2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1930 -450 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1890 -420 0 0 {name=l70 lab=VBP2}
C {devices/lab_pin.sym} 1930 -390 0 1 {name=l71 lab=O2}
C {devices/lab_pin.sym} 1930 -420 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -420 0 0 {name=M7_3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 -450 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2000 -420 0 0 {name=l74 lab=VBP2}
C {devices/lab_pin.sym} 2040 -390 0 1 {name=l75 lab=O2}
C {devices/lab_pin.sym} 2040 -420 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2130 -420 0 0 {name=M7_4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2150 -450 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2110 -420 0 0 {name=l78 lab=VBP2}
C {devices/lab_pin.sym} 2150 -390 0 1 {name=l79 lab=O2}
C {devices/lab_pin.sym} 2150 -420 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -420 0 0 {name=M7_5 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -450 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2220 -420 0 0 {name=l82 lab=VBP2}
C {devices/lab_pin.sym} 2260 -390 0 1 {name=l83 lab=O2}
C {devices/lab_pin.sym} 2260 -420 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -420 0 0 {name=M7_6 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2370 -450 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2330 -420 0 0 {name=l86 lab=VBP2}
C {devices/lab_pin.sym} 2370 -390 0 1 {name=l87 lab=O2}
C {devices/lab_pin.sym} 2370 -420 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -420 0 0 {name=M7_7 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 -450 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2440 -420 0 0 {name=l90 lab=VBP2}
C {devices/lab_pin.sym} 2480 -390 0 1 {name=l91 lab=O2}
C {devices/lab_pin.sym} 2480 -420 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2570 -420 0 0 {name=M7_8 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2590 -450 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2550 -420 0 0 {name=l94 lab=VBP2}
C {devices/lab_pin.sym} 2590 -390 0 1 {name=l95 lab=O2}
C {devices/lab_pin.sym} 2590 -420 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -420 0 0 {name=M7_9 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2700 -450 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2660 -420 0 0 {name=l98 lab=VBP2}
C {devices/lab_pin.sym} 2700 -390 0 1 {name=l99 lab=O2}
C {devices/lab_pin.sym} 2700 -420 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2790 -420 0 0 {name=M7_10 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2810 -450 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2770 -420 0 0 {name=l102 lab=VBP2}
C {devices/lab_pin.sym} 2810 -390 0 1 {name=l103 lab=O2}
C {devices/lab_pin.sym} 2810 -420 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -420 0 0 {name=M7_11 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -450 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 2880 -420 0 0 {name=l106 lab=VBP2}
C {devices/lab_pin.sym} 2920 -390 0 1 {name=l107 lab=O2}
C {devices/lab_pin.sym} 2920 -420 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3010 -420 0 0 {name=M7_12 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3030 -450 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 2990 -420 0 0 {name=l110 lab=VBP2}
C {devices/lab_pin.sym} 3030 -390 0 1 {name=l111 lab=O2}
C {devices/lab_pin.sym} 3030 -420 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -80 0 0 {name=MDP1 l=2u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -50 0 1 {name=l139 lab=cs}
C {devices/lab_pin.sym} 170 -110 0 1 {name=l140 lab=cs}
C {devices/lab_pin.sym} 130 -80 0 0 {name=l141 lab=cs}
C {devices/lab_pin.sym} 170 -80 0 1 {name=l142 lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=M1_1 l=2u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l143 lab=N1}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l144 lab=cs}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l145 lab=INP}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l146 lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -80 0 0 {name=M2_1 l=2u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -50 0 1 {name=l147 lab=N2}
C {devices/lab_pin.sym} 470 -110 0 1 {name=l148 lab=cs}
C {devices/lab_pin.sym} 430 -80 0 0 {name=l149 lab=INM}
C {devices/lab_pin.sym} 470 -80 0 1 {name=l150 lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=M2_2 l=2u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l151 lab=N2}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l152 lab=cs}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l153 lab=INM}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l154 lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -80 0 0 {name=M1_2 l=2u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -50 0 1 {name=l155 lab=N1}
C {devices/lab_pin.sym} 770 -110 0 1 {name=l156 lab=cs}
C {devices/lab_pin.sym} 730 -80 0 0 {name=l157 lab=INP}
C {devices/lab_pin.sym} 770 -80 0 1 {name=l158 lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=MDP2 l=2u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l159 lab=cs}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l160 lab=cs}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l161 lab=cs}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l162 lab=cs}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=MDN1 l=12u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 120 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 170 180 0 1 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 130 150 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 170 150 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=M3_1 l=12u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l167 lab=N1}
C {devices/lab_pin.sym} 320 180 0 1 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 280 150 0 0 {name=l169 lab=N1}
C {devices/lab_pin.sym} 320 150 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 150 0 0 {name=M4_1 l=12u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 120 0 1 {name=l171 lab=N2}
C {devices/lab_pin.sym} 470 180 0 1 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 430 150 0 0 {name=l173 lab=N1}
C {devices/lab_pin.sym} 470 150 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M4_2 l=12u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l175 lab=N2}
C {devices/lab_pin.sym} 620 180 0 1 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 580 150 0 0 {name=l177 lab=N1}
C {devices/lab_pin.sym} 620 150 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=M3_2 l=12u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 120 0 1 {name=l179 lab=N1}
C {devices/lab_pin.sym} 770 180 0 1 {name=l180 lab=VSS}
C {devices/lab_pin.sym} 730 150 0 0 {name=l181 lab=N1}
C {devices/lab_pin.sym} 770 150 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MDN2 l=12u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 920 180 0 1 {name=l184 lab=VSS}
C {devices/lab_pin.sym} 880 150 0 0 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 920 150 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=M6 l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l187 lab=O2}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l188 lab=VSS}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l189 lab=N2}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -300 0 0 {name=MDT1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -130 -270 0 1 {name=l191 lab=VDD}
C {devices/lab_pin.sym} -130 -330 0 1 {name=l192 lab=VDD}
C {devices/lab_pin.sym} -170 -300 0 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} -130 -300 0 1 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1725 -300 0 0 {name=MDT2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1745 -270 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 1745 -330 0 1 {name=l196 lab=VDD}
C {devices/lab_pin.sym} 1705 -300 0 0 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 1745 -300 0 1 {name=l198 lab=VDD}
