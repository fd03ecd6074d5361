LUZAR DC gain from VIN to o2 at the trip point
.include ../netlist/luzar_analog.spice
.include ../netlist/luzar_core.spice
.include luzar_controls.spice

* MACRO
xdut VDD 0 VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF OUT luzar_analog

* SUPPLY PINS
vdd VDD 0 {vdd}
vref VREF 0 {vref}
vbias bias_supply 0 {vdd}
ibias bias_supply IBIAS {ibias}

* INPUT
vsig signal 0 {vcm}
rsource signal VIN 10k

* CONTROLS AND LOAD
* The tap nearest vcm is selected (0.2 V is tap 0, 0.4 V is tap 7).
xcontrol VDD 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF luzar_controls tap={floor((vcm-0.2)*35+0.5)} code=0 cal=0 half=0
xload load_out OUT VDD 0 sg13g2_inv_1
cload OUT 0 10f

.control
save v(VDD) v(VIN) v(xdut.o2) v(xdut.tap)
op
let supply = v(VDD)
let tap = v(xdut.tap)
set supply_value = $&supply
set tap_value = $&tap

* COARSE SWEEP
* Levels are read just inside each sweep, because a measure at its exact end can fall outside
* by rounding.
let start = $tap_value - 0.03
let stop = $tap_value + 0.03
let inner_start = start + 1m
let inner_stop = stop - 1m
set start_value = $&start
set stop_value = $&stop
set inner_start = $&inner_start
set inner_stop = $&inner_stop
dc vsig $start_value $stop_value 0.2m
let half = $supply_value/2
let o2_start = -1
let o2_stop = -1
let coarse = -1
meas dc o2_start find v(xdut.o2) at=$inner_start
meas dc o2_stop find v(xdut.o2) at=$inner_stop
meas dc coarse find v(VIN) when v(xdut.o2)=$&half fall=1
if o2_start < -0.5 | o2_stop < -0.5 | coarse < 0
  echo error: coarse sweep measures failed
else
  if o2_start < 0.8*$supply_value | o2_stop > 0.2*$supply_value
    echo error: o2 does not fall from high to low across the sweep
  else

* FINE SWEEP
* The 2 uV step resolves the steepest part of o2, which spans under a millivolt of VIN.
    let start = coarse - 1.5m
    let stop = coarse + 1.5m
    let inner_start = start + 20u
    let inner_stop = stop - 20u
    set start_value = $&start
    set stop_value = $&stop
    set inner_start = $&inner_start
    set inner_stop = $&inner_stop
    dc vsig $start_value $stop_value 2u
    let half = $supply_value/2
    let o2_start = -1
    let o2_stop = -1
    meas dc o2_start find v(xdut.o2) at=$inner_start
    meas dc o2_stop find v(xdut.o2) at=$inner_stop
    if o2_start < -0.5 | o2_stop < -0.5
      echo error: fine sweep measures failed
    else
      if o2_start < 0.75*$supply_value | o2_stop > 0.25*$supply_value
        echo error: the fine sweep does not hold the whole transition of o2
      else
        let slope = abs(deriv(v(xdut.o2)))
        let gain_db = 20*log10(vecmax(slope))
        echo gain_db = $&gain_db
      end
    end
  end
end
.endc
.end
