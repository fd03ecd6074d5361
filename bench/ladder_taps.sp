LUZAR ladder, error of each tap at the TAP port against its ratio of VREF
.include ../build/xschem/luzar_ladder.spice

* LADDER
* TAP and INP drive only the comparator's gates in the macro, so neither gets a DC load here.
xdut VDD 0 VREF VIN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL INP TAP luzar_ladder

* SUPPLY PINS
vdd VDD 0 {vdd}
vref VREF 0 {vref}

* CONTROLS
* One DC sweep of step over 0 to 31 visits every state: the tap in the low three bits, VIN at VSS
* or VDD in bit 3 and CAL in bit 4. VIN sits at a rail because the open switches leak most there.
vstep step 0 0
bcode code 0 V=floor(v(step) + 0.5)
bindex tapindex 0 V=v(code) - 8*floor(v(code)/8 + 0.01)
brail rail 0 V=floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01)
bcal calmode 0 V=floor(v(code)/16 + 0.01)
bsel0 SEL0 0 V=v(VDD)*(abs(v(tapindex) - 0) < 0.5)
bsel1 SEL1 0 V=v(VDD)*(abs(v(tapindex) - 1) < 0.5)
bsel2 SEL2 0 V=v(VDD)*(abs(v(tapindex) - 2) < 0.5)
bsel3 SEL3 0 V=v(VDD)*(abs(v(tapindex) - 3) < 0.5)
bsel4 SEL4 0 V=v(VDD)*(abs(v(tapindex) - 4) < 0.5)
bsel5 SEL5 0 V=v(VDD)*(abs(v(tapindex) - 5) < 0.5)
bsel6 SEL6 0 V=v(VDD)*(abs(v(tapindex) - 6) < 0.5)
bsel7 SEL7 0 V=v(VDD)*(abs(v(tapindex) - 7) < 0.5)
bvin VIN 0 V=v(VDD)*v(rail)
bcalin CAL 0 V=v(VDD)*v(calmode)

.control
save v(TAP) v(VREF) v(tapindex)
let points = 0
dc vstep 0 31 1
let points = length(v(TAP))

* CHECKS
* A selection that misses its tap by half a unit step is broken wiring, not an error figure.
let unit = 0
let stray = 1
if points = 32
  let ratio = (7 + v(tapindex))/21
  let error = v(TAP) - v(VREF)*ratio
  let unit = v(VREF)[0]/21
  let stray = vecmax(abs(error)) - unit/2
end

* FIGURES
* CAL connects TAP to INP only, which has no DC path, so TAP must not move with CAL.
if points < 32
  echo error: the DC sweep did not reach every tap
else
  if unit < 1m
    echo error: VREF is below 21 mV, so the taps cannot be told apart
  else
    if stray > 0
      echo error: TAP is half a unit step or more off its tap, so the selection is broken
    else
      let tap_error_mv = vecmax(abs(error[0,15]))*1e3
      echo tap_error_mv = $&tap_error_mv
      let cal_shift_uv = vecmax(abs(v(TAP)[16,31] - v(TAP)[0,15]))*1e6
      echo cal_shift_uv = $&cal_shift_uv

* Signed error of each tap with VIN at VSS and CAL low, for the spread over mismatch samples
      let tap0_error_mv = error[0]*1e3
      let tap1_error_mv = error[1]*1e3
      let tap2_error_mv = error[2]*1e3
      let tap3_error_mv = error[3]*1e3
      let tap4_error_mv = error[4]*1e3
      let tap5_error_mv = error[5]*1e3
      let tap6_error_mv = error[6]*1e3
      let tap7_error_mv = error[7]*1e3
      echo tap0_error_mv = $&tap0_error_mv
      echo tap1_error_mv = $&tap1_error_mv
      echo tap2_error_mv = $&tap2_error_mv
      echo tap3_error_mv = $&tap3_error_mv
      echo tap4_error_mv = $&tap4_error_mv
      echo tap5_error_mv = $&tap5_error_mv
      echo tap6_error_mv = $&tap6_error_mv
      echo tap7_error_mv = $&tap7_error_mv
    end
  end
end
.endc
.end
