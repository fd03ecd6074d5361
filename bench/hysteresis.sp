LUZAR hysteresis width at each HYST setting against the trim step
.include ../netlist/luzar_analog.spice
.include luzar_controls.spice

* MACRO
xdut VDD 0 VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT luzar_analog

* SUPPLY PINS
vdd VDD 0 {vdd}
vref VREF 0 {vref}
vbias bias_supply 0 {vdd}
ibias bias_supply IBIAS {ibias}

* INPUT
* VIN follows a path along the swept position: from the low end to band_low in fast steps, through the band
* in fine steps, then to the high end in fast steps, and back the same way. The control block sets the ends,
* the band and the number of steps in each part for every sweep.
vposition position 0 0
vlow low 0 {vref*(7+floor((vcm-0.2)*35+0.5))/21-25m}
vhigh high 0 {vref*(7+floor((vcm-0.2)*35+0.5))/21+25m}
vband_low band_low 0 0
vband_high band_high 0 0
vfast fast 0 1
vfine fine 0 1
bsig signal 0 V=v(low) + (v(band_low) - v(low))*min(max(v(path)/v(fast), 0), 1)
+ + (v(band_high) - v(band_low))*min(max((v(path) - v(fast))/v(fine), 0), 1)
+ + (v(high) - v(band_high))*min(max((v(path) - v(fast) - v(fine))/v(fast), 0), 1)
bpath path 0 V=2*v(fast) + v(fine) - abs(v(position) - 2*v(fast) - v(fine))
rsource signal VIN 10k

* CONTROLS AND LOAD
* The tap nearest the corner's common mode. Code and HYST lines are set by alter in the control block.
xcontrol VDD 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 luzar_controls tap={floor((vcm-0.2)*35+0.5)}
+ code=0 cal=0 half=0 hyst=0
xload load_out OUT VDD 0 sg13g2_inv_1
cload OUT 0 10f

.control
save v(VDD) v(VIN) v(OUT) v(xdut.tap) i(vdd) i(vref) i(vbias)
set failed = 0

* A point that does not converge from the one before, as past each trip point, is solved again from nothing.
* Gmin stepping took up to 8 s there and often failed before source stepping found the point, so source
* stepping is used alone.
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
  set low_value = $&low_end
  set high_value = $&high_end
  alter vlow dc=$low_value
  alter vhigh dc=$high_value
else
  echo error: no tap line to refer the trip points to
  set failed = 1
end

* TRIP POINTS
* A DC sweep solves each point from the one before, so the path holds OUT low up to the rising trip point
* and high down to the falling one. It starts 25 mV below the tap, where the macro has one state. A coarse
* sweep in 0.5 mV steps finds the band, and a fine sweep crosses it in 50 uV steps from 1 mV outside it
* (from 1.5 mV below at HYST 0, where only the rising trip point is used). OUT must be at the rail that
* it leaves where the path enters the band, and at the other one near the far end, so a sweep that misses
* a trip point fails.
* A trip point is where OUT has left its rail by a tenth of the supply, so that it does not hang on the
* shape of the rest of the edge.
* Settings 1 to 5: code +8 and -8 at HYST 0, then code 0 at HYST 1, 2 and 3.
foreach setting 1 2 3 4 5
  if $failed = 1
    break
  end
  if $setting < 3
    alter v.xcontrol.vtrim3 dc=$supply_value
    if $setting = 1
      alter v.xcontrol.vtrim5 dc=$supply_value
    else
      alter v.xcontrol.vtrim5 dc=0
    end
  else
    alter v.xcontrol.vtrim3 dc=0
    alter v.xcontrol.vtrim5 dc=0
    if $setting = 3
      alter v.xcontrol.vhys0 dc=$supply_value
    end
    if $setting = 4
      alter v.xcontrol.vhys1 dc=$supply_value
    end
    if $setting = 5
      alter v.xcontrol.vhys2 dc=$supply_value
    end
  end

  foreach phase 1 2
    if $phase = 1
      alter vband_low dc=$low_value
      alter vband_high dc=$high_value
      set fast_steps = 1
      set fine_steps = 100
    else
      let band_from = $coarse_up - 1.5m
      let band_top = $coarse_up + 1m
      if $setting > 2
        let band_from = $coarse_down - 1m
        if $coarse_down > $coarse_up
          let band_from = $coarse_up - 1m
          let band_top = $coarse_down + 1m
        end
      end
      let fine_count = ceil((band_top - band_from)/50u)
      let band_to = band_from + fine_count*50u
      alter vband_low dc=$&band_from
      alter vband_high dc=$&band_to
      set fast_steps = 10
      set fine_steps = $&fine_count
    end
    alter vfast dc=$fast_steps
    alter vfine dc=$fine_steps
    let top = 2*$fast_steps + $fine_steps
    let last = top
    if $setting > 2
      let last = 2*top
    end
    set top_value = $&top
    set last_value = $&last
    dc vposition 0 $last_value 1

    * Where each leg enters the band, and a point before each leg's far end.
    let up_enter = $fast_steps
    let up_end = $top_value - 1
    let down_enter = $top_value + $fast_steps
    let down_end = $last_value - 1
    let low_level = 0.1*$supply_value
    let high_level = 0.9*$supply_value
    foreach direction 1 -1
      if $setting > 2 | $direction > 0
        let out_enter = -1
        let out_end = -1
        let trip = -1
        if $direction > 0
          meas dc out_enter find v(OUT) at=$&up_enter
          meas dc out_end find v(OUT) at=$&up_end
          meas dc trip find v(VIN) when v(OUT)=$&low_level rise=1 from=0 to=$top_value
          let on_rails = out_enter lt low_level and out_end gt high_level
        else
          meas dc out_enter find v(OUT) at=$&down_enter
          meas dc out_end find v(OUT) at=$&down_end
          meas dc trip find v(VIN) when v(OUT)=$&high_level fall=1 from=$top_value to=$last_value
          let on_rails = out_enter gt high_level and out_end lt low_level
        end
        if out_enter < -0.5 | out_end < -0.5 | trip < 0
          echo error: measures failed in direction $direction phase $phase setting $setting
          set failed = 1
          break
        end
        if on_rails = 0
          echo error: OUT is not at its rails where the sweep enters the band and at its end in direction $direction phase $phase setting $setting
          set failed = 1
          break
        end
        if $phase = 1
          if $direction > 0
            set coarse_up = $&trip
          else
            set coarse_down = $&trip
          end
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
    if $failed = 1
      break
    end

    * Supply current, VREF and IBIAS included, at the far end of the path (OUT high) and where it ends back
    * at the low end (OUT low). The first point is not used, because when it comes from ngspice's transient
    * fallback its branch currents still hold what is charging (11.3 against 7.1 uA once, slow at 85 C).
    if $phase = 2 & $setting > 2
      let idd = -(i(vdd) + i(vref) + i(vbias))*1e6
      let idd_low = -1
      let idd_high = -1
      meas dc idd_low find idd at=$last_value
      meas dc idd_high find idd at=$top_value
      if idd_low <= 0 | idd_high <= 0
        echo error: supply current measures failed at setting $setting
        set failed = 1
        break
      end
      set idd_low_{$setting} = $&idd_low
      set idd_high_{$setting} = $&idd_high
    end
  end
  if $failed = 1
    break
  end
end

* FIGURES
* Width: rising less falling trip point. Error: width against 2k steps, k = 2, 4, 8 at HYST 1, 2, 3.
* Centre: mean of the two trip points at HYST 3 less the trip point at HYST 0 taken from the +8/-8 pair.
* Supply current at HYST 1 to 3, with OUT low and high.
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
  echo idd_1_low_ua = $idd_low_3
  echo idd_1_high_ua = $idd_high_3
  echo idd_2_low_ua = $idd_low_4
  echo idd_2_high_ua = $idd_high_4
  echo idd_3_low_ua = $idd_low_5
  echo idd_3_high_ua = $idd_high_5
else
  echo error: no hysteresis figures
end
.endc
.end
