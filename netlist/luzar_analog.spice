.subckt luzar_analog VDD VSS VIN VREF IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT
xbias VDD VSS IBIAS vbp vbp2 luzar_bias
xladder VDD VSS VREF VIN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL inp tap luzar_ladder
xcore VDD VSS inp tap vbp vbp2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF
+ HYS0 HYS1 HYS2 OUT o2 luzar_core
xout VDD VSS o2 OUT luzar_outbuf

.ends luzar_analog
