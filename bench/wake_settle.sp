LUZAR DAC reference settling after a supply ramp
.include ../netlist/luzar_analog.spice
.include luzar_controls.spice

* VDD, VREF and IBIAS ramp together over 1 us from zero, as at power-up. The trim logic's
* controls follow the supply, at tap 0 and code 0, with VIN 10 mV below the tap.
.param ramp=1u
.param vtap={vref*7/21}

xdut VDD 0 VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT luzar_analog

* SUPPLY PINS
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vref VREF 0 pwl(0 0 {ramp} {vref})
ibias VDD IBIAS pwl(0 0 {ramp} {ibias})

* INPUT, CONTROLS AND LOAD
vsig VIN 0 pwl(0 0 {ramp} {vtap-10m})
xcontrol VDD 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 luzar_controls tap=0 code=0 cal=0 half=0
xload load_out OUT VDD 0 sg13g2_inv_1
cload OUT 0 10f

.control
save v(VDD) v(OUT) v(xdut.xcore.xdac.reference)
tran 50n 100u

* SETTLING
* The final value is the mean of the last 10 us. The settling time is the last moment the
* reference is more than 1 mV from it, counted from the start of the ramp.
let final = -1
meas tran final avg v(xdut.xcore.xdac.reference) from=90u to=100u
if final < 0.05 | final > 0.6
  echo error: reference final value out of range
else
  let error_mv = abs(v(xdut.xcore.xdac.reference) - final)*1e3
  let late = -1
  meas tran late when error_mv=1 cross=last
  if late < 0
    echo error: reference never came within 1 mV
  else
    if late > 80u
      echo error: reference still moving 20 us before the end
    else
      let wake_settle_us = late*1e6
      let reference_v = final
      echo wake_settle_us = $&wake_settle_us
      echo reference_v = $&reference_v
    end
  end
end
.endc
.end
