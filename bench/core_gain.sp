LUZAR drawn core alone, DC gain from the inputs to o2 at the trip point
.include ../build/xschem/luzar_bias.spice
.include ../build/xschem/luzar_outbuf.spice

* CORE
* Trim code 0 with the half unit off and the hysteresis off: TRIM, HALF and HYS are tied low, as a tie cell
* would. OUT returns from the inverter to the sign pair, as in the macro.
xdut VDD 0 inp inm vbp vbp2 0 0 0 0 0 0 0 0 0 0 out o2 luzar_core

* BIAS AND LOAD
xbias VDD 0 IBIAS vbp vbp2 luzar_bias
xout VDD 0 o2 out luzar_outbuf
xload load_out out VDD 0 sg13g2_inv_1
cload out 0 10f

* SUPPLY PINS
vdd VDD 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply IBIAS {ibias}

* INPUTS
* Each input sees the worst tap's source resistance: the middle of the 21-unit ladder
* (5.24 units of 14.3 kOhm) and its switch, about 80 kOhm, as one kit rppd of the ladder's width.
vsig signal 0 {vcm}
vtap threshold 0 {vcm}
xsource_p signal inp 0 rppd w=0.5e-6 l=150e-6 m=1 b=0
xsource_m threshold inm 0 rppd w=0.5e-6 l=150e-6 m=1 b=0

.control
set o2_node = o2
set tap_node = threshold
.endc
.include gain_sweep.spice
.end
