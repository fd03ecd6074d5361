* Stand-in for the input leakage deck: each logic input leaks to VSS through stub_to_vss ohms and to
* VDD through stub_to_vdd ohms; stub_pin_sign 0 takes every leak away.
.subckt luzar_analog VDD VSS VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT
bsel0 SEL0 VSS I={stub_pin_sign}*(v(SEL0, VSS)/{stub_to_vss} - v(VDD, SEL0)/{stub_to_vdd})
bsel1 SEL1 VSS I={stub_pin_sign}*(v(SEL1, VSS)/{stub_to_vss} - v(VDD, SEL1)/{stub_to_vdd})
bsel2 SEL2 VSS I={stub_pin_sign}*(v(SEL2, VSS)/{stub_to_vss} - v(VDD, SEL2)/{stub_to_vdd})
bsel3 SEL3 VSS I={stub_pin_sign}*(v(SEL3, VSS)/{stub_to_vss} - v(VDD, SEL3)/{stub_to_vdd})
bsel4 SEL4 VSS I={stub_pin_sign}*(v(SEL4, VSS)/{stub_to_vss} - v(VDD, SEL4)/{stub_to_vdd})
bsel5 SEL5 VSS I={stub_pin_sign}*(v(SEL5, VSS)/{stub_to_vss} - v(VDD, SEL5)/{stub_to_vdd})
bsel6 SEL6 VSS I={stub_pin_sign}*(v(SEL6, VSS)/{stub_to_vss} - v(VDD, SEL6)/{stub_to_vdd})
bsel7 SEL7 VSS I={stub_pin_sign}*(v(SEL7, VSS)/{stub_to_vss} - v(VDD, SEL7)/{stub_to_vdd})
bcal CAL VSS I={stub_pin_sign}*(v(CAL, VSS)/{stub_to_vss} - v(VDD, CAL)/{stub_to_vdd})
btrim0 TRIM0 VSS I={stub_pin_sign}*(v(TRIM0, VSS)/{stub_to_vss} - v(VDD, TRIM0)/{stub_to_vdd})
btrim1 TRIM1 VSS I={stub_pin_sign}*(v(TRIM1, VSS)/{stub_to_vss} - v(VDD, TRIM1)/{stub_to_vdd})
btrim2 TRIM2 VSS I={stub_pin_sign}*(v(TRIM2, VSS)/{stub_to_vss} - v(VDD, TRIM2)/{stub_to_vdd})
btrim3 TRIM3 VSS I={stub_pin_sign}*(v(TRIM3, VSS)/{stub_to_vss} - v(VDD, TRIM3)/{stub_to_vdd})
btrim4 TRIM4 VSS I={stub_pin_sign}*(v(TRIM4, VSS)/{stub_to_vss} - v(VDD, TRIM4)/{stub_to_vdd})
btrim5 TRIM5 VSS I={stub_pin_sign}*(v(TRIM5, VSS)/{stub_to_vss} - v(VDD, TRIM5)/{stub_to_vdd})
bhalf HALF VSS I={stub_pin_sign}*(v(HALF, VSS)/{stub_to_vss} - v(VDD, HALF)/{stub_to_vdd})
bhys0 HYS0 VSS I={stub_pin_sign}*(v(HYS0, VSS)/{stub_to_vss} - v(VDD, HYS0)/{stub_to_vdd})
bhys1 HYS1 VSS I={stub_pin_sign}*(v(HYS1, VSS)/{stub_to_vss} - v(VDD, HYS1)/{stub_to_vdd})
bhys2 HYS2 VSS I={stub_pin_sign}*(v(HYS2, VSS)/{stub_to_vss} - v(VDD, HYS2)/{stub_to_vdd})
rvdd VDD VSS 1meg
rout OUT VSS 1meg
.ends luzar_analog
