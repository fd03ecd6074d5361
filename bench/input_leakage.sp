LUZAR leakage current of the logic inputs with every line high
.include ../netlist/luzar_analog.spice

* MACRO
* All sixteen logic inputs share one source, so its current is the leakage of their gates and diodes.
xdut VDD 0 VIN VREF IBIAS logic logic logic logic logic logic logic logic logic
+ logic logic logic logic logic logic logic OUT luzar_analog

* SUPPLY PINS
vdd VDD 0 {vdd}
vref VREF 0 {vref}
vbias bias_supply 0 {vdd}
ibias bias_supply IBIAS {ibias}
vin VIN 0 {vref*7/21 - 0.1}
cload OUT 0 10f

* LOGIC INPUTS
* High is where each antenna diode is reverse biased and leaks most.
vlogic logic 0 {vdd}

.control
save i(vlogic)
op
let leakage = -i(vlogic)

* FIGURES
if leakage <= 0
  echo error: the logic inputs draw no current, so they reach neither gate nor diode
else
  let input_leakage_na = leakage*1e9
  echo input_leakage_na = $&input_leakage_na
end
.endc
.end
