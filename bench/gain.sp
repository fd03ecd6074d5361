LUZAR DC gain from VIN to o2 at the trip point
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
vsig signal 0 {vcm}
rsource signal VIN 10k

* CONTROLS AND LOAD
* The tap nearest vcm is selected (0.2 V is tap 0, 0.4 V is tap 7).
xcontrol VDD 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 luzar_controls tap={floor((vcm-0.2)*35+0.5)} code=0 cal=0 half=0
xload load_out OUT VDD 0 sg13g2_inv_1
cload OUT 0 10f

.control
set o2_node = xdut.o2
set tap_node = xdut.tap
.endc
.include gain_sweep.spice
.end
