.subckt luzar_analog VDD VSS VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT
xmodel VDD VSS VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT tap o2 stub_model
.ends luzar_analog
