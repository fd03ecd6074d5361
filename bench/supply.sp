LUZAR supply current in both output states and at the trip point
.include ../netlist/luzar_analog.spice
.include luzar_controls.spice

* Tap 0 (0.2 V) throughout, because the supply row has no common-mode condition.
.param vtap={vref*7/21}
.param vlow={vtap-0.1} vhigh={vtap+0.1}

* MACRO
xdut VDD 0 VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT luzar_analog

* SUPPLY PINS
vdd VDD 0 {vdd}
vref VREF 0 {vref}
vbias bias_supply 0 {vdd}
ibias bias_supply IBIAS {ibias}

* INPUT
vsig signal 0 pwl(0 {vlow} 30u {vlow} 30.01u {vhigh} 60u {vhigh})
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
save v(VDD) v(VIN) v(OUT) i(vdd) i(vref) i(vbias) i(vload)

* SETTLED STATES
tran 20n 60u
let supply = mean(v(VDD))
let idd = -(i(vdd) + i(vref) + i(vbias))
let idd_low_early = -1
let idd_low = -1
let out_low = -1
let idd_high_early = -1
let idd_high = -1
let out_high = -1
meas tran idd_low_early avg idd from=10u to=20u
meas tran idd_low avg idd from=20u to=30u
meas tran out_low avg v(OUT) from=20u to=30u
meas tran idd_high_early avg idd from=40u to=50u
meas tran idd_high avg idd from=50u to=60u
meas tran out_high avg v(OUT) from=50u to=60u
if idd_low <= 0 | idd_low_early <= 0 | out_low < -0.5
  echo error: low-state measures failed
else
  if out_low > 0.1*supply
    echo error: OUT is not low with VIN below the tap
  else
    if abs(idd_low - idd_low_early) > 0.02*idd_low
      echo error: low-state current has not settled
    else
      let idd_ua = idd_low*1e6
      echo idd_ua = $&idd_ua
    end
  end
end
if idd_high <= 0 | idd_high_early <= 0 | out_high < -0.5
  echo error: high-state measures failed
else
  if out_high < 0.9*supply
    echo error: OUT is not high with VIN above the tap
  else
    if abs(idd_high - idd_high_early) > 0.02*idd_high
      echo error: high-state current has not settled
    else
      let idd_ua = idd_high*1e6
      echo idd_ua = $&idd_ua
    end
  end
end
set supply_value = $&supply

* TRIP POINT
* A coarse sweep finds the crossing and a fine one places it to a few microvolts, because the
* gain is high enough that the coarse step would leave o2 at a rail.
dc vsig 0.15 0.25 0.2m
let half = $supply_value/2
let trip_coarse = -1
meas dc trip_coarse when v(OUT)=half rise=1
if trip_coarse < 0
  echo error: no OUT crossing in the coarse sweep
else
  let fine_start = trip_coarse - 0.4m
  let fine_stop = trip_coarse + 0.4m
  dc vsig $&fine_start $&fine_stop 1u
  let half = $supply_value/2
  let trip = -1
  meas dc trip when v(OUT)=half rise=1
  if trip < 0
    echo error: no OUT crossing in the fine sweep
  else
    alterparam vlow = $&trip
    alterparam vhigh = $&trip
    reset
    tran 20n 30u
    let idd = -(i(vdd) + i(vref) + i(vbias))
    let iload = -i(vload)
    let idd_trip = -1
    let load_trip = -1
    let out_trip = -1
    meas tran idd_trip avg idd from=20u to=30u
    meas tran load_trip avg iload from=20u to=30u
    meas tran out_trip avg v(OUT) from=20u to=30u
    if idd_trip <= 0 | load_trip <= 0 | out_trip < -0.5
      echo error: trip-point measures failed
    else
      if out_trip < 0.2*$supply_value | out_trip > 0.8*$supply_value
        echo error: OUT left the trip point during the transient
      else
        let idd_trip_ua = idd_trip*1e6
        let load_trip_ua = load_trip*1e6
        echo idd_trip_ua = $&idd_trip_ua
        echo load_trip_ua = $&load_trip_ua
      end
    end
  end
end
.endc
.end
