* Stand-in for the ladder deck: TAP is the selected tap's ratio of VREF plus its own error
* stub_tap_errorK, CAL high adds stub_cal_shift and VIN adds stub_vin_slope per volt, as leakage
* through the open CAL switch would. stub_dead_tap names a tap whose select line is cut, so that
* selecting it leaves TAP at VSS.
.subckt luzar_ladder VDD VSS VREF VIN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL INP TAP
bsel0 s0 VSS V=(v(SEL0) > v(VDD)/2)*({stub_dead_tap} != 0)
bsel1 s1 VSS V=(v(SEL1) > v(VDD)/2)*({stub_dead_tap} != 1)
bsel2 s2 VSS V=(v(SEL2) > v(VDD)/2)*({stub_dead_tap} != 2)
bsel3 s3 VSS V=(v(SEL3) > v(VDD)/2)*({stub_dead_tap} != 3)
bsel4 s4 VSS V=(v(SEL4) > v(VDD)/2)*({stub_dead_tap} != 4)
bsel5 s5 VSS V=(v(SEL5) > v(VDD)/2)*({stub_dead_tap} != 5)
bsel6 s6 VSS V=(v(SEL6) > v(VDD)/2)*({stub_dead_tap} != 6)
bsel7 s7 VSS V=(v(SEL7) > v(VDD)/2)*({stub_dead_tap} != 7)
btap TAP VSS V=
+ v(s0)*(v(VREF)*7/21 + {stub_tap_error0}) + v(s1)*(v(VREF)*8/21 + {stub_tap_error1})
+ + v(s2)*(v(VREF)*9/21 + {stub_tap_error2}) + v(s3)*(v(VREF)*10/21 + {stub_tap_error3})
+ + v(s4)*(v(VREF)*11/21 + {stub_tap_error4}) + v(s5)*(v(VREF)*12/21 + {stub_tap_error5})
+ + v(s6)*(v(VREF)*13/21 + {stub_tap_error6}) + v(s7)*(v(VREF)*14/21 + {stub_tap_error7})
+ + (v(CAL) > v(VDD)/2)*{stub_cal_shift} + v(VIN)*{stub_vin_slope}
binp INP VSS V=(v(CAL) > v(VDD)/2) ? v(TAP) : v(VIN)
.ends luzar_ladder
