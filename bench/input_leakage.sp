LUZAR leakage current of the logic inputs, all high and all but SEL0 low
.include ../netlist/luzar_analog.spice

* MACRO
* Eighteen logic inputs share one source, so its current is the leakage of their gates and diodes. SEL0 has a
* source of its own and stays high, so that a tap drives TAP and INM while the others are low.
xdut VDD 0 VIN VREF IBIAS sel0 logic logic logic logic logic logic logic logic
+ logic logic logic logic logic logic logic logic logic logic OUT luzar_analog

* SUPPLY PINS
vdd VDD 0 {vdd}
vref VREF 0 {vref}
vbias bias_supply 0 {vdd}
ibias bias_supply IBIAS {ibias}
vin VIN 0 {vref*7/21 - 0.1}
cload OUT 0 10f

* LOGIC INPUTS
vlogic logic 0 {vdd}
vsel0 sel0 0 {vdd}

.control
save i(vlogic) i(vsel0)

* Sunk by all nineteen inputs while high, sourced by the eighteen while low, where each antenna diode's NWell on
* VDD leaks most. The first figure is kept in a variable, because the second operating point opens a new plot.
op
let sunk = -i(vlogic) - i(vsel0)
set sunk_value = $&sunk
alter vlogic dc = 0
op
let sourced = i(vlogic)

* FIGURES
let high_na = $sunk_value*1e9
let low_na = sourced*1e9
let input_leakage_na = abs(high_na)
if abs(low_na) > input_leakage_na
  let input_leakage_na = abs(low_na)
end
if input_leakage_na = 0
  echo error: the logic inputs draw no current at either level, so they reach neither gate nor diode
else
  echo input_leakage_high_na = $&high_na
  echo input_leakage_low_na = $&low_na
  echo input_leakage_na = $&input_leakage_na
end
.endc
.end
