LUZAR delay for steps of 10 mV either side of the tap
.include ../netlist/luzar_analog.spice
.include luzar_controls.spice

.param vlow={vcm-0.01} vhigh={vcm+0.01}

* MACRO
xdut VDD 0 VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT luzar_analog

* SUPPLY PINS
vdd VDD 0 {vdd}
vref VREF 0 {vref}
vbias bias_supply 0 {vdd}
ibias bias_supply IBIAS {ibias}

* INPUT
* Edges of 5 ns at 2 us and 5 us.
vsig signal 0 pwl(0 {vlow} 2u {vlow} 2.005u {vhigh} 5u {vhigh} 5.005u {vlow} 8u {vlow})
rsource signal VIN 10k

* CONTROLS AND LOAD
* The tap nearest vcm is selected (0.2 V is tap 0, 0.4 V is tap 7).
xcontrol VDD 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 luzar_controls tap={floor((vcm-0.2)*35+0.5)} code=0 cal=0 half=0
xload load_out OUT VDD 0 sg13g2_inv_1
cload OUT 0 10f

.control
save v(VDD) v(VIN) v(OUT) v(xdut.tap)

* TAP
op
let supply = v(VDD)
let tap = v(xdut.tap)
set supply_value = $&supply
set tap_value = $&tap
let low = tap - 0.01
let high = tap + 0.01
alterparam vlow = $&low
alterparam vhigh = $&high
reset

* STEPS
tran 2n 8u
let half = $supply_value/2
let out_before_rise = -1
let out_before_fall = -1
let out_end = -1
let tpd_rise = -1
let tpd_fall = -1
meas tran out_before_rise find v(OUT) at=1.9u
meas tran out_before_fall find v(OUT) at=4.9u
meas tran out_end find v(OUT) at=7.9u
meas tran tpd_rise trig v(VIN) val=$tap_value rise=1 targ v(OUT) val=$&half rise=1
meas tran tpd_fall trig v(VIN) val=$tap_value fall=1 targ v(OUT) val=$&half fall=1
if out_before_rise < -0.5 | out_before_fall < -0.5 | out_end < -0.5
  echo error: OUT level measures failed
else
  if out_before_rise > 0.1*$supply_value | out_before_fall < 0.9*$supply_value | out_end > 0.1*$supply_value
    echo error: OUT does not follow VIN about the tap
  else
    if tpd_rise <= 0 | tpd_fall <= 0
      echo error: delay measures failed
    else
      let tpd_ns = tpd_rise*1e9
      echo tpd_ns = $&tpd_ns
      let tpd_ns = tpd_fall*1e9
      echo tpd_ns = $&tpd_ns
    end
  end
end
.endc
.end
