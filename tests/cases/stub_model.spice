.subckt stub_model VDD VSS VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT TAP O2

* LADDER
* The stub_* parameters come from the deck, and one set serves every bench. The offset and
* the gain can move with the tap voltage, so a bench on the wrong tap gives other figures.
btap TAP VSS V=v(VREF)/21*(7*u(v(SEL0)-0.5*v(VDD)) + 8*u(v(SEL1)-0.5*v(VDD))
+ + 9*u(v(SEL2)-0.5*v(VDD)) + 10*u(v(SEL3)-0.5*v(VDD)) + 11*u(v(SEL4)-0.5*v(VDD))
+ + 12*u(v(SEL5)-0.5*v(VDD)) + 13*u(v(SEL6)-0.5*v(VDD)) + 14*u(v(SEL7)-0.5*v(VDD)))
+ + {stub_tap_error}
rladder VREF VSS {stub_rladder}
binp inp VSS V=u(v(CAL)-0.5*v(VDD))*v(TAP) + u(0.5*v(VDD)-v(CAL))*v(VIN)

* TRIM
bmagnitude magnitude VSS V=u(v(TRIM0)-0.5*v(VDD)) + 2*u(v(TRIM1)-0.5*v(VDD))
+ + 4*u(v(TRIM2)-0.5*v(VDD)) + 8*u(v(TRIM3)-0.5*v(VDD)) + 16*u(v(TRIM4)-0.5*v(VDD))
bsign sign VSS V=u(v(TRIM5)-0.5*v(VDD))
bhalf half_on VSS V=u(v(HALF)-0.5*v(VDD))
* stub_vos_shift applies from 10 to 40 us of a transient only, whatever time a DC sweep sees.
bvos vos VSS V={stub_vos} + {stub_vos_slope}*(v(TAP) - 0.2) + {stub_vos_shift}*u(time - 10u)*u(40u - time)
+ + v(sign)*{stub_step_plus}*(v(magnitude) - 0.5*v(half_on))
+ - (1-v(sign))*{stub_step_minus}*(v(magnitude) - 0.5*v(half_on))
+ - {stub_hyst_sign}*{stub_hyst_step}*v(units)*v(held)

* HYSTERESIS
* The lines add 2, 2 and 4 units, and each moves the trip point by stub_hyst_step to the side that
* holds the present decision: down while OUT is high, up while it is low. held turns over about
* mid-supply and is settled before OUT comes within a tenth of the supply of either rail.
* stub_hyst_sign -1 turns the units the wrong way.
bunits units VSS V=2*u(v(HYS0)-0.5*v(VDD)) + 2*u(v(HYS1)-0.5*v(VDD)) + 4*u(v(HYS2)-0.5*v(VDD))
bheld held VSS V=tanh((v(OUT) - 0.5*v(VDD))/(0.05*v(VDD)))

* DECISION
* dec is the fraction of the supply that OUT settles to, and o2 is its complement. Within
* 1.5 mV of the trip point o2 carries a 0.7 us sine of amplitude stub_ripple_below on the low
* side and stub_ripple_above on the high side.
bdec dec VSS V=0.5 + 0.5*{stub_polarity}*tanh(2*{stub_gain}*(1 + {stub_gain_slope}*(v(TAP) - 0.2))/v(VDD)*(v(inp) - v(TAP) - v(vos)))
bdistance distance VSS V=v(inp) - v(TAP) - v(vos)
bripple ripple VSS V=({stub_ripple_below}*u(v(distance) + 1.5m)*u(-v(distance))
+ + {stub_ripple_above}*u(v(distance))*u(1.5m - v(distance)))*sin(2*pi*time/0.7u)
bo2 O2 VSS V=v(VDD)*(1 - v(dec)) + v(ripple)

* OUTPUT DELAY
* The 10 ps RC makes the simulator take short steps through the decision, which it would
* otherwise place only to within a step. The RC of 28.854 ns then adds exactly 20 ns to
* mid-supply and spreads each edge over many of the bench's 2 ns steps. Two matched lines
* give the two edge delays. The smaller of the two makes the later line set the rising
* edge, and the larger makes the earlier one set it.
rsharp dec sharp 1k
csharp sharp VSS 10f
bsharp settled VSS V=v(sharp)
rfilter settled filtered 28.854k
cfilter filtered VSS 1p
bbuffer buffered VSS V=v(filtered)
tshort buffered VSS near VSS Z0=1k TD={stub_delay_short-20n}
rshort near VSS 1k
tlong buffered VSS far VSS Z0=1k TD={stub_delay_long-20n}
rlong far VSS 1k
bedge edge VSS V={stub_rise_long}*min(v(near), v(far)) + (1-{stub_rise_long})*max(v(near), v(far))

* OUTPUT LEVELS
* OUT settles at stub_out_low rather than at ground, as the transistor output does.
bout OUT VSS V={stub_out_low} + (v(VDD) - {stub_out_low})*v(edge)

* SUPPLY
bsupply VDD VSS I={stub_idd_low} + ({stub_idd_high}-{stub_idd_low})*v(OUT)/v(VDD)
+ + {stub_idd_trip}*exp(-((v(OUT)-0.5*v(VDD))/0.05)**2) + {stub_idd_drift}*exp(-time/20u)
rbias IBIAS VSS 500k
.ends stub_model
