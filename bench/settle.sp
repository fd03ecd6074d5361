LUZAR settling of o2 with VIN held just off the trip point
.include ../netlist/luzar_analog.spice
.include luzar_controls.spice

* Tap 0 (0.2 V) at code 0. Each hold follows a step from 50 mV away, and o2 must settle to a
* steady level, at a rail or in between.
.param vtrip={vref*7/21}
.param hold=8u

xdut VDD 0 VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT luzar_analog

vdd VDD 0 {vdd}
vref VREF 0 {vref}
vbias bias_supply 0 {vdd}
ibias bias_supply IBIAS {ibias}

vsig signal 0 pwl(0 {vtrip-0.05} 2u {vtrip-0.05} 2.005u {vtrip-1m}
+ {2u+hold} {vtrip-1m} {2.005u+hold} {vtrip-0.6m}
+ {2u+2*hold} {vtrip-0.6m} {2.005u+2*hold} {vtrip-0.3m}
+ {2u+3*hold} {vtrip-0.3m} {2.005u+3*hold} {vtrip+0.05}
+ {4u+3*hold} {vtrip+0.05} {4.005u+3*hold} {vtrip+1m}
+ {4u+4*hold} {vtrip+1m} {4.005u+4*hold} {vtrip+0.6m}
+ {4u+5*hold} {vtrip+0.6m} {4.005u+5*hold} {vtrip+0.3m}
+ {4u+6*hold} {vtrip+0.3m})
rsource signal VIN 10k

xcontrol VDD 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 luzar_controls tap=0 code=0 cal=0 half=0
xload load_out OUT VDD 0 sg13g2_inv_1
cload OUT 0 10f

.control
save v(VDD) v(VIN) v(OUT) v(xdut.o2)

* TRIP POINT
dc vsig 0.15 0.25 0.2m
let half = v(VDD)[0]/2
let trip_coarse = -1
meas dc trip_coarse when v(OUT)=half rise=1
if trip_coarse < 0
  echo error: no OUT crossing in the coarse sweep
else
  let fine_start = trip_coarse - 0.4m
  let fine_stop = trip_coarse + 0.4m
  dc vsig $&fine_start $&fine_stop 1u
  let half = v(VDD)[0]/2
  let trip = -1
  meas dc trip when v(OUT)=half rise=1
  if trip < 0
    echo error: no OUT crossing in the fine sweep
  else
    alterparam vtrip = $&trip
    reset

* HOLDS
* The last 4 us of each hold must show no more than a few millivolts of ripple on o2.
    tran 5n 60u
    let count = 0
    while count < 6
      let stop = 2u + (count + 1)*8u
      if count > 2
        let stop = stop + 2u
      end
      let start = stop - 4u
      let ripple = -1
      meas tran ripple pp v(xdut.o2) from=$&start to=$&stop
      if ripple < 0
        echo error: ripple measure failed in hold $&count
      else
        let ripple_mv = ripple*1e3
        echo ripple_mv = $&ripple_mv
      end
      let count = count + 1
    end
  end
end
.endc
.end
