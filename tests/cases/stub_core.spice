* Stand-ins for the core gain deck: the core's o2 is a tanh of the input difference whose
* steepest slope is stub_gain, and the bias, inverter and source resistors are plain elements.
.subckt luzar_core VDD VSS INP INM VBP VBP2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT O2
bo2 O2 VSS V=v(VDD)*(0.5 - 0.5*{stub_polarity}*tanh(2*{stub_gain}/v(VDD)*(v(INP) - v(INM) - {stub_vos})))
rvbp VBP VSS 1meg
rvbp2 VBP2 VSS 1meg
.ends luzar_core
.subckt luzar_bias VDD VSS IBIAS VBP VBP2
rbias IBIAS VSS 500k
rvbp VDD VBP 1meg
rvbp2 VDD VBP2 1meg
.ends luzar_bias
.subckt luzar_outbuf VDD VSS O2 OUT
bout OUT VSS V=v(VDD)*(0.5 - 0.5*tanh(20*(v(O2) - 0.5*v(VDD))))
.ends luzar_outbuf
.subckt rppd 1 2 bn params: w=0.5e-6 l=0.5e-6 m=1 b=0
r1 1 2 {260*l/w}
.ends rppd
