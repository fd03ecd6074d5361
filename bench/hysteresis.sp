LUZAR hysteresis width at each HYST setting against the trim step
.include ../netlist/luzar_analog.spice
.include luzar_controls.spice

* The tap nearest the corner's common mode. Trim code 0 for the widths; codes +8 and -8 at HYST 0 give the
* step of this corner, so that each width is judged against 2k steps of its own corner.
.param code=0 hyst=0

* MACRO
xdut VDD 0 VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT luzar_analog

* SUPPLY PINS
vdd VDD 0 {vdd}
vref VREF 0 {vref}
vbias bias_supply 0 {vdd}
ibias bias_supply IBIAS {ibias}

* INPUT
vsig signal 0 {vref*(7+floor((vcm-0.2)*35+0.5))/21}
rsource signal VIN 10k

* CONTROLS AND LOAD
xcontrol VDD 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 luzar_controls tap={floor((vcm-0.2)*35+0.5)}
+ code={code} cal=0 half=0 hyst={hyst}
xload load_out OUT VDD 0 sg13g2_inv_1
cload OUT 0 10f

.control
save v(VDD) v(VIN) v(OUT) v(xdut.tap)
set failed = 0

* TRIP POINTS
* Each sweep starts 25 mV on its own side of the tap, where the macro has one state only, and runs in 50 uV
* steps to 25 mV on the other side: a DC sweep starts from the previous point, so an up sweep holds OUT low
* up to the rising trip point and a down sweep holds it high down to the falling one. OUT must start and end
* at its rails, so a sweep that misses a trip point fails. Trip points are referred to the tap line.
op
let tap = v(xdut.tap)
let supply = v(VDD)
set tap_value = $&tap
set supply_value = $&supply
let low = tap - 25m
let high = tap + 25m
let inner_low = tap - 24m
let inner_high = tap + 24m
set low_value = $&low
set high_value = $&high
set inner_low = $&inner_low
set inner_high = $&inner_high

* Settings 1 to 5: code +8 and -8 at HYST 0, then code 0 at HYST 1, 2 and 3. Directions: 1 up, -1 down.
foreach setting 1 2 3 4 5
  if $setting < 3
    alterparam hyst = 0
    if $setting = 1
      alterparam code = 8
    else
      alterparam code = -8
    end
  else
    alterparam code = 0
    if $setting = 3
      alterparam hyst = 1
    end
    if $setting = 4
      alterparam hyst = 2
    end
    if $setting = 5
      alterparam hyst = 3
    end
  end
  reset
  foreach direction 1 -1
    if $direction > 0
      dc vsig $low_value $high_value 50u
    else
      dc vsig $high_value $low_value -50u
    end
    let half = $supply_value/2
    let out_low_end = -1
    let out_high_end = -1
    let trip = -1
    meas dc out_low_end find v(OUT) at=$inner_low
    meas dc out_high_end find v(OUT) at=$inner_high
    if $direction > 0
      meas dc trip find v(VIN) when v(OUT)=$&half rise=1
    else
      meas dc trip find v(VIN) when v(OUT)=$&half fall=1
    end
    if out_low_end < -0.5 | out_high_end < -0.5 | trip < 0
      echo error: sweep $direction measures failed at setting $setting
      set failed = 1
    else
      if out_low_end > 0.1*$supply_value | out_high_end < 0.9*$supply_value
        echo error: OUT is not low below and high above the tap in sweep $direction at setting $setting
        set failed = 1
      else
        let trip_mv = (trip - $tap_value)*1e3
        if $direction > 0
          set up_{$setting} = $&trip_mv
        else
          set down_{$setting} = $&trip_mv
        end
      end
    end
  end
end

* FIGURES
* Width: rising less falling trip point. Error: width against 2k steps, k = 2, 4, 8 at HYST 1, 2, 3.
* Centre: mean of the two trip points at HYST 3 less the trip point at HYST 0 taken from the +8/-8 pair.
if $failed = 0
  let step_mv = ($up_1 - $up_2)/16
  let zero_mv = ($up_1 + $up_2)/2
  echo step_mv = $&step_mv
  let width_1_mv = $up_3 - $down_3
  let width_2_mv = $up_4 - $down_4
  let width_3_mv = $up_5 - $down_5
  let error_1 = 100*(width_1_mv/(4*step_mv) - 1)
  let error_2 = 100*(width_2_mv/(8*step_mv) - 1)
  let error_3 = 100*(width_3_mv/(16*step_mv) - 1)
  let centre_mv = ($up_5 + $down_5)/2 - zero_mv
  echo width_1_mv = $&width_1_mv
  echo width_2_mv = $&width_2_mv
  echo width_3_mv = $&width_3_mv
  echo width_error_pct = $&error_1
  echo width_error_pct = $&error_2
  echo width_error_pct = $&error_3
  echo centre_mv = $&centre_mv
else
  echo error: no hysteresis figures because a sweep failed
end
.endc
.end
