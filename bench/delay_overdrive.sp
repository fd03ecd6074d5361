LUZAR delay against overdrive about the trip point, both edges
.include ../netlist/luzar_analog.spice
.include luzar_controls.spice

* The trip point is found first, so that the overdrive is taken from it and not from the tap.
* VIN starts 10 mV on the far side each time, which leaves n2 at its limit as a code change
* across the trip point does in a trim pass.
.param trip={vcm}
.param before=0.01
.param overdrive={overdrive_mv*1e-3}
.param window={2u + 1.5u/overdrive_mv}
.param rise_at=2u
.param high_at={rise_at + window}
.param fall_at={high_at + 3u}
.param stop_at={fall_at + window}

* MACRO
xdut VDD 0 VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT luzar_analog

* SUPPLY PINS
vdd VDD 0 {vdd}
vref VREF 0 {vref}
vbias bias_supply 0 {vdd}
ibias bias_supply IBIAS {ibias}

* INPUT
* Edges of 5 ns: up from trip - 10 mV to trip + overdrive, on to trip + 10 mV, then down to
* trip - overdrive.
vsig signal 0 pwl(0 {trip-before} {rise_at} {trip-before} {rise_at+5n} {trip+overdrive}
+ {high_at} {trip+overdrive} {high_at+5n} {trip+before}
+ {fall_at} {trip+before} {fall_at+5n} {trip-overdrive} {stop_at} {trip-overdrive})
rsource signal VIN 10k

* CONTROLS AND LOAD
xcontrol VDD 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 luzar_controls tap={floor((vcm-0.2)*35+0.5)} code=0 cal=0 half=0
xload load_out OUT VDD 0 sg13g2_inv_1
cload OUT 0 10f

* TIMES FOR THE CONTROL BLOCK
* Parameters are not visible to .control, so the plan of the input is carried on idle nodes.
vplan_high plan_high 0 {high_at}
vplan_fall plan_fall 0 {fall_at}
vplan_stop plan_stop 0 {stop_at}
vplan_overdrive plan_overdrive 0 {overdrive_mv}

.control
save v(VDD) v(VIN) v(OUT) v(xdut.tap) v(plan_high) v(plan_fall) v(plan_stop) v(plan_overdrive)
set failed = 0

* TRIP POINT
op
let supply = v(VDD)
let tap = v(xdut.tap)
set supply_value = $&supply
set tap_value = $&tap
let start = tap - 0.03
let stop = tap + 0.03
dc vsig $&start $&stop 0.5m
let half = $supply_value/2
let coarse = -1
meas dc coarse find v(VIN) when v(OUT)=$&half rise=1
if coarse < 0
  echo error: no OUT crossing in the coarse sweep
  set failed = 1
else
  let start = coarse - 0.6m
  let stop = coarse + 0.6m
  dc vsig $&start $&stop 2u
  let half = $supply_value/2
  let trip = -1
  let tap_at_trip = -1
  meas dc trip find v(VIN) when v(OUT)=$&half rise=1
  meas dc tap_at_trip find v(xdut.tap) when v(OUT)=$&half rise=1
  if trip < 0 | tap_at_trip < 0
    echo error: fine sweep measures failed
    set failed = 1
  else
    let trip_offset_mv = (trip - tap_at_trip)*1e3
    set trip_value = $&trip
    echo trip_offset_mv = $&trip_offset_mv
  end
end

* STEPS
* The print step is a four-thousandth of the run, so that the smallest overdrive keeps the
* run short and the largest still resolves its delay to about a nanosecond.
if $failed = 0
  alterparam trip = $trip_value
  reset
  op
  let overdrive_mv = v(plan_overdrive)
  let high_at = v(plan_high)
  let fall_at = v(plan_fall)
  let stop_at = v(plan_stop)
  let print_step = stop_at/4000
  set high_value = $&high_at
  set fall_value = $&fall_at
  set stop_value = $&stop_at
  set step_value = $&print_step
  set overdrive_value = $&overdrive_mv
  tran $step_value $stop_value

  let half = $supply_value/2
  let before_rise_at = 1.9u
  let after_rise_at = $high_value - 0.1u
  let before_fall_at = $fall_value - 0.1u
  let after_fall_at = $stop_value - 0.1u
  let out_before_rise = -1
  let out_after_rise = -1
  let out_before_fall = -1
  let out_after_fall = -1
  let tpd_rise = -1
  let tpd_fall = -1
  meas tran out_before_rise find v(OUT) at=$&before_rise_at
  meas tran out_after_rise find v(OUT) at=$&after_rise_at
  meas tran out_before_fall find v(OUT) at=$&before_fall_at
  meas tran out_after_fall find v(OUT) at=$&after_fall_at
  meas tran tpd_rise trig v(VIN) val=$trip_value rise=1 targ v(OUT) val=$&half rise=1
  meas tran tpd_fall trig v(VIN) val=$trip_value fall=1 targ v(OUT) val=$&half fall=1
  if out_before_rise < -0.5 | out_after_rise < -0.5 | out_before_fall < -0.5 | out_after_fall < -0.5
    echo error: OUT level measures failed
  else
    if out_before_rise > 0.1*$supply_value | out_after_rise < 0.9*$supply_value
      echo error: OUT does not rise within the window at $overdrive_value mV
    else
      if out_before_fall < 0.9*$supply_value | out_after_fall > 0.1*$supply_value
        echo error: OUT does not fall within the window at $overdrive_value mV
      else
        if tpd_rise <= 0 | tpd_fall <= 0
          echo error: delay measures failed
        else
          let tpd_rise_ns = tpd_rise*1e9
          let tpd_fall_ns = tpd_fall*1e9
          echo overdrive_mv = $overdrive_value
          echo tpd_rise_ns = $&tpd_rise_ns
          echo tpd_fall_ns = $&tpd_fall_ns
        end
      end
    end
  end
end
.endc
.end
