v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LADDER} -160 -760 0 0 0.4 0.4 {}
T {21 units of 55 squares (w 0.5 um, l 27.5 um) make 300 kOhm.
The string draws 2 uA from 0.6 V, and the tap resistance is
67 kOhm at taps 0 and 7 and 75 kOhm at the middle taps.
Tap k is the top of unit 7 + k. The narrow unit saves area
because the offset is referred to the tap, not to VREF.} -560 680 0 0 0.3 0.3 {}
T {TAP SWITCHES} 380 -320 0 0 0.4 0.4 {}
T {The NMOS carries the tap at 0.2 to 0.4 V. At 1 um and minimum
length it is 1 to 2 kOhm at typical and 7 kOhm at tap 7 when slow
and cold, against the 75 kOhm tap. The PMOS half is nearly off here. It is kept at the same size so that its
gate charge cancels part of the NMOS charge on a SEL change.
Local inverters are minimum size because SEL is static in use.
The antenna diodes on SEL and CAL are p+ in NWell (dpantenna) with the
cathode on VDD, because ngspice stalls on the model of the kit's dantenna.} 380 500 0 0 0.3 0.3 {}
T {CAL AND RUN SWITCHES} 2280 -320 0 0 0.4 0.4 {}
T {The run switch passes VIN anywhere from 0 V to VDD, and its PMOS
is twice the NMOS width for the upper half. During the trim pass
leakage of the open run switch flows through the CAL switch into the
tap and moves both inputs together, so it adds no offset. With VIN at
VDD it moves the tap by 2.5 uV at tt and 0.18 mV at the fast corner
(ladder deck, extracted cell).} 2280 500 0 0 0.3 0.3 {}
T {RD1 and RD2 are the dummy strips at the two ends of the
drawn array. Both ends sit on VSS, so every active unit
has a strip of the same kind on each side.} -560 840 0 0 0.3 0.3 {}
T {Smallest kit diode (0.2 um2,
Ant.g 0.16 um2), for Ant.b
on MN0, MNI0 and MPI0} 515 112 0 0 0.2 0.2 {}
T {Smallest kit diode (0.2 um2,
Ant.g 0.16 um2), for Ant.b
on MN1, MNI1 and MPI1} 735 112 0 0 0.2 0.2 {}
T {Smallest kit diode (0.2 um2,
Ant.g 0.16 um2), for Ant.b
on MN2, MNI2 and MPI2} 955 112 0 0 0.2 0.2 {}
T {Smallest kit diode (0.2 um2,
Ant.g 0.16 um2), for Ant.b
on MN3, MNI3 and MPI3} 1175 112 0 0 0.2 0.2 {}
T {Smallest kit diode (0.2 um2,
Ant.g 0.16 um2), for Ant.b
on MN4, MNI4 and MPI4} 1395 112 0 0 0.2 0.2 {}
T {Smallest kit diode (0.2 um2,
Ant.g 0.16 um2), for Ant.b
on MN5, MNI5 and MPI5} 1615 112 0 0 0.2 0.2 {}
T {Smallest kit diode (0.2 um2,
Ant.g 0.16 um2), for Ant.b
on MN6, MNI6 and MPI6} 1835 112 0 0 0.2 0.2 {}
T {Smallest kit diode (0.2 um2,
Ant.g 0.16 um2), for Ant.b
on MN7, MNI7 and MPI7} 2055 112 0 0 0.2 0.2 {}
T {Smallest kit diode (0.2 um2,
Ant.g 0.16 um2), for Ant.b
on MNC, MNIC, MPIC and MPR} 2415 112 0 0 0.2 0.2 {}
C {devices/iopin.sym} -700 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -870 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -700 -840 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -700 -810 0 0 {name=p4 lab=VIN}
C {devices/ipin.sym} -700 -780 0 0 {name=p5 lab=SEL0}
C {devices/ipin.sym} -700 -750 0 0 {name=p6 lab=SEL1}
C {devices/ipin.sym} -700 -720 0 0 {name=p7 lab=SEL2}
C {devices/ipin.sym} -700 -690 0 0 {name=p8 lab=SEL3}
C {devices/ipin.sym} -700 -660 0 0 {name=p9 lab=SEL4}
C {devices/ipin.sym} -700 -630 0 0 {name=p10 lab=SEL5}
C {devices/ipin.sym} -700 -600 0 0 {name=p11 lab=SEL6}
C {devices/ipin.sym} -700 -570 0 0 {name=p12 lab=SEL7}
C {devices/ipin.sym} -700 -540 0 0 {name=p13 lab=CAL}
C {devices/opin.sym} -700 -510 0 0 {name=p14 lab=INP}
C {devices/opin.sym} -700 -480 0 0 {name=p15 lab=TAP}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=R2 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R3 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=R4 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=R5 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R6 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R7 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=R8 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R9 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R10 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R11 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R12 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R13 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -180 0 0 {name=R14 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R15 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R16 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -360 0 0 {name=R17 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=R18 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R19 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -540 0 0 {name=R20 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R21 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 lab=VREF}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 lab=r20}
C {devices/lab_pin.sym} 0 -510 0 0 {name=l3 lab=r19}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l4 lab=r18}
C {devices/lab_pin.sym} 0 -390 0 0 {name=l5 lab=r17}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l6 lab=r16}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l7 lab=r15}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l8 lab=t7}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l9 lab=t6}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l10 lab=t5}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l11 lab=t4}
C {devices/lab_pin.sym} 0 30 0 0 {name=l12 lab=t3}
C {devices/lab_pin.sym} 0 90 0 0 {name=l13 lab=t2}
C {devices/lab_pin.sym} 0 150 0 0 {name=l14 lab=t1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l15 lab=t0}
C {devices/lab_pin.sym} 0 270 0 0 {name=l16 lab=r6}
C {devices/lab_pin.sym} 0 330 0 0 {name=l17 lab=r5}
C {devices/lab_pin.sym} 0 390 0 0 {name=l18 lab=r4}
C {devices/lab_pin.sym} 0 450 0 0 {name=l19 lab=r3}
C {devices/lab_pin.sym} 0 510 0 0 {name=l20 lab=r2}
C {devices/lab_pin.sym} 0 570 0 0 {name=l21 lab=r1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MNI0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l25 lab=SEL0}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l26 lab=sel0_n}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l27 lab=sel0_n}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l28 lab=SEL0}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 420 170 0 1 {name=l31 lab=t0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 lab=SEL0}
C {devices/lab_pin.sym} 420 200 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 420 230 0 1 {name=l34 lab=TAP}
C {devices/lab_pin.sym} 420 370 0 1 {name=l35 lab=t0}
C {devices/lab_pin.sym} 380 400 0 0 {name=l36 lab=sel0_n}
C {devices/lab_pin.sym} 420 400 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 420 430 0 1 {name=l38 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -200 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -50 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 400 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -230 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l41 lab=SEL1}
C {devices/lab_pin.sym} 640 -170 0 1 {name=l42 lab=sel1_n}
C {devices/lab_pin.sym} 640 -80 0 1 {name=l43 lab=sel1_n}
C {devices/lab_pin.sym} 600 -50 0 0 {name=l44 lab=SEL1}
C {devices/lab_pin.sym} 640 -50 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 640 170 0 1 {name=l47 lab=t1}
C {devices/lab_pin.sym} 600 200 0 0 {name=l48 lab=SEL1}
C {devices/lab_pin.sym} 640 200 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 640 230 0 1 {name=l50 lab=TAP}
C {devices/lab_pin.sym} 640 370 0 1 {name=l51 lab=t1}
C {devices/lab_pin.sym} 600 400 0 0 {name=l52 lab=sel1_n}
C {devices/lab_pin.sym} 640 400 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 640 430 0 1 {name=l54 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=MPI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -50 0 0 {name=MNI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l57 lab=SEL2}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l58 lab=sel2_n}
C {devices/lab_pin.sym} 860 -80 0 1 {name=l59 lab=sel2_n}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l60 lab=SEL2}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 860 -20 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 860 170 0 1 {name=l63 lab=t2}
C {devices/lab_pin.sym} 820 200 0 0 {name=l64 lab=SEL2}
C {devices/lab_pin.sym} 860 200 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 860 230 0 1 {name=l66 lab=TAP}
C {devices/lab_pin.sym} 860 370 0 1 {name=l67 lab=t2}
C {devices/lab_pin.sym} 820 400 0 0 {name=l68 lab=sel2_n}
C {devices/lab_pin.sym} 860 400 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 860 430 0 1 {name=l70 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -200 0 0 {name=MPI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -50 0 0 {name=MNI3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 200 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 400 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -230 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l73 lab=SEL3}
C {devices/lab_pin.sym} 1080 -170 0 1 {name=l74 lab=sel3_n}
C {devices/lab_pin.sym} 1080 -80 0 1 {name=l75 lab=sel3_n}
C {devices/lab_pin.sym} 1040 -50 0 0 {name=l76 lab=SEL3}
C {devices/lab_pin.sym} 1080 -50 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1080 -20 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l79 lab=t3}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l80 lab=SEL3}
C {devices/lab_pin.sym} 1080 200 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l82 lab=TAP}
C {devices/lab_pin.sym} 1080 370 0 1 {name=l83 lab=t3}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l84 lab=sel3_n}
C {devices/lab_pin.sym} 1080 400 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1080 430 0 1 {name=l86 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -200 0 0 {name=MPI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -50 0 0 {name=MNI4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l89 lab=SEL4}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l90 lab=sel4_n}
C {devices/lab_pin.sym} 1300 -80 0 1 {name=l91 lab=sel4_n}
C {devices/lab_pin.sym} 1260 -50 0 0 {name=l92 lab=SEL4}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1300 -20 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l95 lab=t4}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l96 lab=SEL4}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l98 lab=TAP}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l99 lab=t4}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l100 lab=sel4_n}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l102 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPI5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -50 0 0 {name=MNI5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l105 lab=SEL5}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l106 lab=sel5_n}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l107 lab=sel5_n}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l108 lab=SEL5}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1520 -20 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l111 lab=t5}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l112 lab=SEL5}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l114 lab=TAP}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l115 lab=t5}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l116 lab=sel5_n}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l118 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -200 0 0 {name=MPI6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -50 0 0 {name=MNI6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 200 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 400 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 -230 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1740 -200 0 1 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 1700 -200 0 0 {name=l121 lab=SEL6}
C {devices/lab_pin.sym} 1740 -170 0 1 {name=l122 lab=sel6_n}
C {devices/lab_pin.sym} 1740 -80 0 1 {name=l123 lab=sel6_n}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l124 lab=SEL6}
C {devices/lab_pin.sym} 1740 -50 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1740 -20 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1740 170 0 1 {name=l127 lab=t6}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l128 lab=SEL6}
C {devices/lab_pin.sym} 1740 200 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 1740 230 0 1 {name=l130 lab=TAP}
C {devices/lab_pin.sym} 1740 370 0 1 {name=l131 lab=t6}
C {devices/lab_pin.sym} 1700 400 0 0 {name=l132 lab=sel6_n}
C {devices/lab_pin.sym} 1740 400 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1740 430 0 1 {name=l134 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -200 0 0 {name=MPI7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -50 0 0 {name=MNI7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 200 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 400 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1960 -230 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 1960 -200 0 1 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l137 lab=SEL7}
C {devices/lab_pin.sym} 1960 -170 0 1 {name=l138 lab=sel7_n}
C {devices/lab_pin.sym} 1960 -80 0 1 {name=l139 lab=sel7_n}
C {devices/lab_pin.sym} 1920 -50 0 0 {name=l140 lab=SEL7}
C {devices/lab_pin.sym} 1960 -50 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 1960 -20 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1960 170 0 1 {name=l143 lab=t7}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l144 lab=SEL7}
C {devices/lab_pin.sym} 1960 200 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 1960 230 0 1 {name=l146 lab=TAP}
C {devices/lab_pin.sym} 1960 370 0 1 {name=l147 lab=t7}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l148 lab=sel7_n}
C {devices/lab_pin.sym} 1960 400 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1960 430 0 1 {name=l150 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=MPIC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -50 0 0 {name=MNIC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=MPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 200 0 0 {name=MNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 400 0 0 {name=MPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l153 lab=CAL}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l154 lab=cal_n}
C {devices/lab_pin.sym} 2320 -80 0 1 {name=l155 lab=cal_n}
C {devices/lab_pin.sym} 2280 -50 0 0 {name=l156 lab=CAL}
C {devices/lab_pin.sym} 2320 -50 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 2320 -20 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l159 lab=TAP}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l160 lab=CAL}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l162 lab=INP}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l163 lab=TAP}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l164 lab=cal_n}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l166 lab=INP}
C {devices/lab_pin.sym} 2540 170 0 1 {name=l167 lab=VIN}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l168 lab=cal_n}
C {devices/lab_pin.sym} 2540 200 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 2540 230 0 1 {name=l170 lab=INP}
C {devices/lab_pin.sym} 2540 370 0 1 {name=l171 lab=VIN}
C {devices/lab_pin.sym} 2500 400 0 0 {name=l172 lab=CAL}
C {devices/lab_pin.sym} 2540 400 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 2540 430 0 1 {name=l174 lab=INP}
C {sg13g2_pr/rppd.sym} -300 600 0 0 {name=RD1 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 -600 0 0 {name=RD2 w=0.5e-6 l=27.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 570 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} -300 630 0 0 {name=l176 lab=VSS}
C {devices/lab_pin.sym} -300 -630 0 0 {name=l177 lab=VSS}
C {devices/lab_pin.sym} -300 -570 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/dpantenna.sym} 500 80 0 0 {name=DA_sel0 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {devices/lab_pin.sym} 500 50 3 0 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 500 110 1 0 {name=l180 lab=SEL0}
C {sg13g2_pr/dpantenna.sym} 720 80 0 0 {name=DA_sel1 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {devices/lab_pin.sym} 720 50 3 0 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 720 110 1 0 {name=l182 lab=SEL1}
C {sg13g2_pr/dpantenna.sym} 940 80 0 0 {name=DA_sel2 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {devices/lab_pin.sym} 940 50 3 0 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 940 110 1 0 {name=l184 lab=SEL2}
C {sg13g2_pr/dpantenna.sym} 1160 80 0 0 {name=DA_sel3 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {devices/lab_pin.sym} 1160 50 3 0 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 1160 110 1 0 {name=l186 lab=SEL3}
C {sg13g2_pr/dpantenna.sym} 1380 80 0 0 {name=DA_sel4 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {devices/lab_pin.sym} 1380 50 3 0 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 1380 110 1 0 {name=l188 lab=SEL4}
C {sg13g2_pr/dpantenna.sym} 1600 80 0 0 {name=DA_sel5 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {devices/lab_pin.sym} 1600 50 3 0 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 1600 110 1 0 {name=l190 lab=SEL5}
C {sg13g2_pr/dpantenna.sym} 1820 80 0 0 {name=DA_sel6 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {devices/lab_pin.sym} 1820 50 3 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 1820 110 1 0 {name=l192 lab=SEL6}
C {sg13g2_pr/dpantenna.sym} 2040 80 0 0 {name=DA_sel7 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {devices/lab_pin.sym} 2040 50 3 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 2040 110 1 0 {name=l194 lab=SEL7}
C {sg13g2_pr/dpantenna.sym} 2400 80 0 0 {name=DA_cal model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {devices/lab_pin.sym} 2400 50 3 0 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 2400 110 1 0 {name=l196 lab=CAL}
