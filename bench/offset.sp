LUZAR input offset at trim codes 0, +31 and -31
.include ../netlist/luzar_analog.spice
.include luzar_controls.spice

* Tap 0 (0.2 V) throughout, because the offset rows have no common-mode condition.
.param code=0

* MACRO
xdut VDD 0 VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT luzar_analog

* SUPPLY PINS
vdd VDD 0 {vdd}
vref VREF 0 {vref}
vbias bias_supply 0 {vdd}
ibias bias_supply IBIAS {ibias}

* INPUT
vsig signal 0 {vref/3}
rsource signal VIN 10k

* CONTROLS AND LOAD
xcontrol VDD 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 luzar_controls tap=0 code={code} cal=0 half=0
xload load_out OUT VDD 0 sg13g2_inv_1
cload OUT 0 10f

.control
save v(VDD) v(VIN) v(OUT) v(xdut.tap)
set failed = 0

* TRIP POINT AT EACH CODE
* The tap is read at the crossing itself, and each sweep first checks that OUT starts low and
* ends high, so a reversed output or a sweep that misses the threshold fails here. Levels are
* read just inside the sweep, because a measure at its exact end can fall outside by rounding.
foreach code_value 0 31 -31
  alterparam code = $code_value
  reset
  op
  let supply = v(VDD)
  let tap = v(xdut.tap)
  set supply_value = $&supply
  set tap_value = $&tap

  let start = $tap_value - 0.06
  let stop = $tap_value + 0.06
  let inner_start = start + 1m
  let inner_stop = stop - 1m
  set start_value = $&start
  set stop_value = $&stop
  set inner_start = $&inner_start
  set inner_stop = $&inner_stop
  dc vsig $start_value $stop_value 1m
  let half = $supply_value/2
  let out_start = -1
  let out_stop = -1
  let coarse = -1
  meas dc out_start find v(OUT) at=$inner_start
  meas dc out_stop find v(OUT) at=$inner_stop
  meas dc coarse find v(VIN) when v(OUT)=$&half rise=1
  if out_start < -0.5 | out_stop < -0.5 | coarse < 0
    echo error: coarse sweep measures failed at code $code_value
    set failed = 1
  else
    if out_start > 0.1*$supply_value | out_stop < 0.9*$supply_value
      echo error: OUT does not go from low to high across the sweep at code $code_value
      set failed = 1
    else
      let start = coarse - 1m
      let stop = coarse + 1m
      dc vsig $&start $&stop 10u
      let half = $supply_value/2
      let trip = -1
      let tap_at_trip = -1
      meas dc trip find v(VIN) when v(OUT)=$&half rise=1
      meas dc tap_at_trip find v(xdut.tap) when v(OUT)=$&half rise=1
      if trip < 0 | tap_at_trip < 0
        echo error: fine sweep measures failed at code $code_value
        set failed = 1
      else
        let vos = (trip - tap_at_trip)*1e3
        if $code_value = 0
          set vos_zero = $&vos
        end
        if $code_value = 31
          set vos_plus = $&vos
        end
        if $code_value = -31
          set vos_minus = $&vos
        end
      end
    end
  end
end

* FIGURES
if $failed = 0
  let vos_zero = $vos_zero
  let vos_plus = $vos_plus
  let vos_minus = $vos_minus
  let vos_mv = vos_zero
  let range_plus = abs(vos_plus - vos_zero)
  let range_minus = abs(vos_minus - vos_zero)
  let range_min_mv = range_plus
  if range_minus < range_plus
    let range_min_mv = range_minus
  end
  let step_mv = (vos_plus - vos_minus)/62
  echo vos_mv = $&vos_mv
  echo range_mv = $&range_plus
  echo range_mv = $&range_minus
  echo range_min_mv = $&range_min_mv
  echo step_mv = $&step_mv
else
  echo error: no offset figures because a measure failed
end
.endc
.end
