v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Minimum width and long channels hold the crowbar current at
the inverter's threshold under 1 uA at the fast process and 1.32 V
(0.72 uA at 85 C, 0.84 uA at 0 C). L of 3 and 4 um still gives
edges under 15 ns into one kit inverter and 10 fF at the slow corner.} 180 -170 0 0 0.3 0.3 {}
T {The gate adds 9 to 12 fF to o2.} 180 -50 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -140 0 0 {name=p3 lab=O2}
C {devices/opin.sym} -240 -110 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M1
l=3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=p5 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=p6 lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=p7 lab=O2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p8 lab=OUT}
C {devices/lab_pin.sym} 20 10 0 1 {name=p9 lab=OUT}
C {devices/lab_pin.sym} -20 40 0 0 {name=p10 lab=O2}
C {devices/lab_pin.sym} 20 40 0 1 {name=p11 lab=VSS}
C {devices/lab_pin.sym} 20 70 0 1 {name=p12 lab=VSS}
