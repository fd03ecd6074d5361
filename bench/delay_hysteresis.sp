LUZAR delay at HYST 3 for steps to 10 mV past each trip point
.include ../netlist/luzar_analog.spice
.include luzar_controls.spice

.param vlow={vcm-0.02} vhigh={vcm+0.02}

* MACRO
xdut VDD 0 VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT luzar_analog

* SUPPLY PINS
vdd VDD 0 {vdd}
vref VREF 0 {vref}
vbias bias_supply 0 {vdd}
ibias bias_supply IBIAS {ibias}

* INPUT
* The DC sweeps move vsig, and the steps come from vstep, with edges of 5 ns at 0.5 us and 2.5 us. vstep is
* 0 V at time 0, because a sweep point that ngspice solves by its transient fallback takes each source's value
* at time 0: a single source with the steps in it put VIN at vlow for such a point, and a false crossing there.
vsig signal step {vlow}
vstep step 0 pwl(0 0 0.5u 0 0.505u {vhigh-vlow} 2.5u {vhigh-vlow} 2.505u 0 4.5u 0)
rsource signal VIN 10k

* CONTROLS AND LOAD
* The tap nearest vcm is selected (0.2 V is tap 0, 0.4 V is tap 7), at code 0 and HYST 3.
xcontrol VDD 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 luzar_controls tap={floor((vcm-0.2)*35+0.5)}
+ code=0 cal=0 half=0 hyst=3
xload load_out OUT VDD 0 sg13g2_inv_1
cload OUT 0 10f

.control
save v(VDD) v(VIN) v(OUT) v(xdut.tap)
set failed = 0

* A point past a trip point is solved again from nothing, where gmin stepping is slow and often fails.
option gminsteps=0

* TAP AND SUPPLY
op
if length(v(xdut.tap)) > 0
  let tap = v(xdut.tap)
  let supply = v(VDD)
  set tap_value = $&tap
  set supply_value = $&supply
  let low_end = tap - 25m
  let high_end = tap + 25m
  let inner_low = tap - 24m
  let inner_high = tap + 24m
  set low_value = $&low_end
  set high_value = $&high_end
  set inner_low = $&inner_low
  set inner_high = $&inner_high
else
  echo error: no tap line to refer the trip points to
  set failed = 1
end

* TRIP POINTS
* An up sweep from 25 mV below the tap holds OUT low up to the rising trip point, and a down sweep from
* 25 mV above holds it high down to the falling one. Each trip point is where OUT has left its rail by a
* tenth of the supply, as in the width deck, and each sweep must run from rail to rail.
if $failed = 0
  foreach direction 1 -1
    if $direction > 0
      dc vsig $low_value $high_value 100u
    else
      dc vsig $high_value $low_value -100u
    end
    let low_level = 0.1*$supply_value
    let high_level = 0.9*$supply_value
    let out_start = -1
    let out_end = -1
    let trip = -1
    if $direction > 0
      meas dc out_start find v(OUT) at=$inner_low
      meas dc out_end find v(OUT) at=$inner_high
      meas dc trip find v(VIN) when v(OUT)=$&low_level rise=1
    else
      meas dc out_start find v(OUT) at=$inner_high
      meas dc out_end find v(OUT) at=$inner_low
      meas dc trip find v(VIN) when v(OUT)=$&high_level fall=1
    end
    if out_start < -0.5 | out_end < -0.5 | trip < 0
      echo error: sweep $direction measures failed
      set failed = 1
      break
    end
    if $direction > 0
      let rail_to_rail = out_start lt low_level and out_end gt high_level
      set rising_value = $&trip
    else
      let rail_to_rail = out_start gt high_level and out_end lt low_level
      set falling_value = $&trip
    end
    if rail_to_rail = 0
      echo error: OUT does not run from rail to rail in sweep $direction
      set failed = 1
      break
    end
  end
end
if $failed = 0
  if $falling_value > $rising_value
    echo error: the falling trip point lies above the rising one
    set failed = 1
  else
    let rising_mv = ($rising_value - $tap_value)*1e3
    let falling_mv = ($falling_value - $tap_value)*1e3
    echo rising_mv = $&rising_mv
    echo falling_mv = $&falling_mv
  end
end

* STEPS
if $failed = 0
  let low = $falling_value - 0.01
  let high = $rising_value + 0.01
  alterparam vlow = $&low
  alterparam vhigh = $&high
  reset
  tran 2n 4.5u
  let half = $supply_value/2
  let out_before_rise = -1
  let out_before_fall = -1
  let out_end = -1
  let tpd_rise = -1
  let tpd_fall = -1
  meas tran out_before_rise find v(OUT) at=0.4u
  meas tran out_before_fall find v(OUT) at=2.4u
  meas tran out_end find v(OUT) at=4.4u
  meas tran tpd_rise trig v(VIN) val=$rising_value rise=1 targ v(OUT) val=$&half rise=1
  meas tran tpd_fall trig v(VIN) val=$falling_value fall=1 targ v(OUT) val=$&half fall=1
  if out_before_rise < -0.5 | out_before_fall < -0.5 | out_end < -0.5
    echo error: OUT level measures failed
  else
    if out_before_rise > 0.1*$supply_value | out_before_fall < 0.9*$supply_value | out_end > 0.1*$supply_value
      echo error: OUT does not follow VIN past the trip points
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
else
  echo error: no delay figures
end
.endc
.end
