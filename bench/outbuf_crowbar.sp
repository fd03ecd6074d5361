LUZAR output buffer crowbar current with O2 held at the inverter's own trip level
.include ../build/xschem/luzar_outbuf.spice

* BUFFER
xdut VDD 0 O2 OUT luzar_outbuf

* LOAD
* The load cell has its own supply, so that only the buffer's current is counted.
vload load_supply 0 {vdd}
xload load_out OUT load_supply 0 sg13g2_inv_1

* SUPPLY AND INPUT
vdd VDD 0 {vdd}
vo2 O2 0 {vdd/2}

.control
save v(VDD) v(O2) v(OUT) i(vdd)
op
let supply = v(VDD)
let inner_stop = supply - 1m
set supply_value = $&supply
set inner_stop = $&inner_stop

* TRIP LEVEL
* The trip level is the O2 voltage at which OUT equals O2, found by a coarse sweep of O2 over
* the whole supply and a fine one around the crossing. OUT is read just inside the sweep's ends,
* because a measure at the exact end can fall outside by rounding.
dc vo2 0 $supply_value 1m
let out_start = -1
let out_stop = -1
let trip_coarse = -1
meas dc out_start find v(OUT) at=1m
meas dc out_stop find v(OUT) at=$inner_stop
meas dc trip_coarse when v(OUT)=v(O2) cross=1
if out_start < -0.5 | out_stop < -0.5
  echo error: sweep measures failed
else
  if out_start < 0.8*$supply_value | out_stop > 0.2*$supply_value
    echo error: OUT does not fall from high to low across the sweep
  else
    if trip_coarse < 0
      echo error: OUT never crosses O2 in the coarse sweep
    else
      let fine_start = trip_coarse - 2m
      let fine_stop = trip_coarse + 2m
      dc vo2 $&fine_start $&fine_stop 10u
      let trip = -1
      meas dc trip when v(OUT)=v(O2) cross=1
      if trip < 0
        echo error: OUT never crosses O2 in the fine sweep
      else

* CURRENT AT THE TRIP LEVEL
        set trip_value = $&trip
        alter vo2 dc = $trip_value
        op
        let crowbar = -i(vdd)
        let out_error = abs(v(OUT) - v(O2))
        if out_error > 5m
          echo error: OUT is not at O2 with O2 held at the trip level
        else
          if crowbar <= 0
            echo error: no current from VDD at the trip level
          else
            let crowbar_ua = crowbar*1e6
            echo trip_v = $trip_value
            echo crowbar_ua = $&crowbar_ua
          end
        end
      end
    end
  end
end
.endc
.end
