* Stand-in macro whose DAC reference rises as stub_ref x (1 - exp(-t / stub_tau)).
* It reaches 1 mV of its final value at stub_tau x ln(stub_ref / 1 mV).
.subckt luzar_analog VDD VSS VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT
xcore VDD VSS stub_wake_core
rout OUT VSS 1meg
rbias IBIAS VSS 100k
.ends luzar_analog

.subckt stub_wake_core VDD VSS
xdac VDD VSS stub_wake_dac
.ends stub_wake_core

.subckt stub_wake_dac VDD VSS
bref reference VSS v={stub_ref}*(1-exp(-time/{stub_tau}))
rref reference VSS 1meg
.ends stub_wake_dac
