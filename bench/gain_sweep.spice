* The deck names o2 and the threshold line in o2_node and tap_node, and sweeps vsig on the
* net signal.
.control
save v(VDD) v(signal) v($o2_node) v($tap_node)
op
let supply = v(VDD)
let tap = v($tap_node)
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
meas dc o2_start find v($o2_node) at=$inner_start
meas dc o2_stop find v($o2_node) at=$inner_stop
meas dc coarse find v(signal) when v($o2_node)=$&half fall=1
if o2_start < -0.5 | o2_stop < -0.5 | coarse < 0
  echo error: coarse sweep measures failed
else
  if o2_start < 0.8*$supply_value | o2_stop > 0.2*$supply_value
    echo error: o2 does not fall from high to low across the sweep
  else

* FINE SWEEP
* The 2 uV step resolves the steepest part of o2, which spans under a millivolt of input.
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
    meas dc o2_start find v($o2_node) at=$inner_start
    meas dc o2_stop find v($o2_node) at=$inner_stop
    if o2_start < -0.5 | o2_stop < -0.5
      echo error: fine sweep measures failed
    else
      if o2_start < 0.75*$supply_value | o2_stop > 0.25*$supply_value
        echo error: the fine sweep does not hold the whole transition of o2
      else
        let slope = abs(deriv(v($o2_node)))
        let gain_db = 20*log10(vecmax(slope))
        echo gain_db = $&gain_db
      end
    end
  end
end
.endc
