LUZAR supply current against VIN through the threshold
.include ../netlist/luzar_analog.spice
.include luzar_controls.spice

* Tap 0 (0.2 V), as in the supply bench.
.param vtap={vref*7/21}

* MACRO
xdut VDD 0 VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT luzar_analog

* SUPPLY PINS
vdd VDD 0 {vdd}
vref VREF 0 {vref}
vbias bias_supply 0 {vdd}
ibias bias_supply IBIAS {ibias}

* INPUT
vsig signal 0 {vtap}
rsource signal VIN 10k

* CONTROLS AND LOAD
* The buffers and the load cell have their own supplies so that only the macro is counted.
vcontrol control_supply 0 {vdd}
xcontrol control_supply 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 luzar_controls tap=0 code=0 cal=0 half=0
vload load_supply 0 {vdd}
xload load_out OUT load_supply 0 sg13g2_inv_1
cload OUT 0 10f

.control
save v(VDD) v(signal) v(VIN) v(OUT) v(xdut.tap) i(vdd) i(vref) i(vbias) i(vload)
set failed = 0

* TRIP POINT
op
let supply = v(VDD)
set supply_value = $&supply
dc vsig 0.15 0.25 0.2m
let half = $supply_value/2
let coarse = -1
meas dc coarse when v(OUT)=$&half rise=1
if coarse < 0
  echo error: no OUT crossing in the coarse sweep
  set failed = 1
else
  let start = coarse - 0.4m
  let stop = coarse + 0.4m
  dc vsig $&start $&stop 1u
  let half = $supply_value/2
  let trip = -1
  meas dc trip when v(OUT)=half rise=1
  if trip < 0
    echo error: no OUT crossing in the fine sweep
    set failed = 1
  else
    set trip_value = $&trip
  end
end

* SWEEP
* 5 mV either side of the trip point in steps of 5 uV, because the current moves only within
* a fraction of a millivolt of it. The file holds the sweep, VIN less the trip point in mV, and
* the currents of the macro and of the load cell in uA, each column named.
if $failed = 0
  let start = $trip_value - 5m
  let stop = $trip_value + 5m
  dc vsig $&start $&stop 5u
  let offset_mv = (v(signal) - $trip_value)*1e3
  let idd_ua = -(i(vdd) + i(vref) + i(vbias))*1e6
  let load_ua = -i(vload)*1e6
  let points = length(offset_mv)
  let low_ua = idd_ua[0]
  let high_ua = idd_ua[points - 1]
  let peak_ua = vecmax(idd_ua)
  let load_peak_ua = vecmax(load_ua)
  if points < 1000 | low_ua <= 0 | high_ua <= 0
    echo error: sweep measures failed
  else
    set wr_singlescale
    set wr_vecnames
    wrdata supply_sweep.txt offset_mv idd_ua load_ua
    echo trip_v = $trip_value
    echo sweep_low_ua = $&low_ua
    echo sweep_high_ua = $&high_ua
    echo sweep_peak_ua = $&peak_ua
    echo sweep_load_peak_ua = $&load_peak_ua
  end
end
.endc
.end
