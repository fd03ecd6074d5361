* Stand-in for the input leakage deck: each logic input leaks to VSS through stub_pin_leak ohms,
* and stub_pin_sign -1 turns every leak round, as a source wired the wrong way would.
.subckt luzar_analog VDD VSS VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF OUT
bsel0 SEL0 VSS I={stub_pin_sign}*v(SEL0, VSS)/{stub_pin_leak}
bsel1 SEL1 VSS I={stub_pin_sign}*v(SEL1, VSS)/{stub_pin_leak}
bsel2 SEL2 VSS I={stub_pin_sign}*v(SEL2, VSS)/{stub_pin_leak}
bsel3 SEL3 VSS I={stub_pin_sign}*v(SEL3, VSS)/{stub_pin_leak}
bsel4 SEL4 VSS I={stub_pin_sign}*v(SEL4, VSS)/{stub_pin_leak}
bsel5 SEL5 VSS I={stub_pin_sign}*v(SEL5, VSS)/{stub_pin_leak}
bsel6 SEL6 VSS I={stub_pin_sign}*v(SEL6, VSS)/{stub_pin_leak}
bsel7 SEL7 VSS I={stub_pin_sign}*v(SEL7, VSS)/{stub_pin_leak}
bcal CAL VSS I={stub_pin_sign}*v(CAL, VSS)/{stub_pin_leak}
btrim0 TRIM0 VSS I={stub_pin_sign}*v(TRIM0, VSS)/{stub_pin_leak}
btrim1 TRIM1 VSS I={stub_pin_sign}*v(TRIM1, VSS)/{stub_pin_leak}
btrim2 TRIM2 VSS I={stub_pin_sign}*v(TRIM2, VSS)/{stub_pin_leak}
btrim3 TRIM3 VSS I={stub_pin_sign}*v(TRIM3, VSS)/{stub_pin_leak}
btrim4 TRIM4 VSS I={stub_pin_sign}*v(TRIM4, VSS)/{stub_pin_leak}
btrim5 TRIM5 VSS I={stub_pin_sign}*v(TRIM5, VSS)/{stub_pin_leak}
bhalf HALF VSS I={stub_pin_sign}*v(HALF, VSS)/{stub_pin_leak}
rvdd VDD VSS 1meg
rout OUT VSS 1meg
.ends luzar_analog
