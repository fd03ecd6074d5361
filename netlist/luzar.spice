.subckt luzar VDD VSS VIN VREF IBIAS CLK RST_N START LOAD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ TAP0 TAP1 TAP2 HYST0 HYST1 OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DONE

* ANALOG
* The kit's mismatch draws follow the order in which devices are expanded.
* The analog instance must stay first, so that a bench of luzar_analog alone
* sees the same sample.
xanalog VDD VSS VIN VREF IBIAS sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cal
+ trim0 trim1 trim2 trim3 trim4 trim5 half hys0 hys1 hys2 OUT luzar_analog

* CONTROL BUFFERS
xbsel0 sel0 lsel0 VDD VSS sg13g2_buf_1
xbsel1 sel1 lsel1 VDD VSS sg13g2_buf_1
xbsel2 sel2 lsel2 VDD VSS sg13g2_buf_1
xbsel3 sel3 lsel3 VDD VSS sg13g2_buf_1
xbsel4 sel4 lsel4 VDD VSS sg13g2_buf_1
xbsel5 sel5 lsel5 VDD VSS sg13g2_buf_1
xbsel6 sel6 lsel6 VDD VSS sg13g2_buf_1
xbsel7 sel7 lsel7 VDD VSS sg13g2_buf_1
xbcal cal lcal VDD VSS sg13g2_buf_1
xbtrim0 trim0 ltrim0 VDD VSS sg13g2_buf_1
xbtrim1 trim1 ltrim1 VDD VSS sg13g2_buf_1
xbtrim2 trim2 ltrim2 VDD VSS sg13g2_buf_1
xbtrim3 trim3 ltrim3 VDD VSS sg13g2_buf_1
xbtrim4 trim4 ltrim4 VDD VSS sg13g2_buf_1
xbtrim5 trim5 ltrim5 VDD VSS sg13g2_buf_1
xbhalf half lhalf VDD VSS sg13g2_buf_1
xbhys0 hys0 lhys0 VDD VSS sg13g2_buf_1
xbhys1 hys1 lhys1 VDD VSS sg13g2_buf_1
xbhys2 hys2 lhys2 VDD VSS sg13g2_buf_1

* OUTPUT BUFFERS
xotrim0 TRIM0 ltrim0 VDD VSS sg13g2_buf_1
xotrim1 TRIM1 ltrim1 VDD VSS sg13g2_buf_1
xotrim2 TRIM2 ltrim2 VDD VSS sg13g2_buf_1
xotrim3 TRIM3 ltrim3 VDD VSS sg13g2_buf_1
xotrim4 TRIM4 ltrim4 VDD VSS sg13g2_buf_1
xotrim5 TRIM5 ltrim5 VDD VSS sg13g2_buf_1
xodone DONE ldone VDD VSS sg13g2_buf_1

* BRIDGES
* One threshold on every input, so that OUT near mid-supply never reaches
* the synchroniser as an unknown.
ainput [CLK RST_N START LOAD CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TAP2 TAP1 TAP0 HYST1 HYST0 OUT]
+ [dclk drst_n dstart dload dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dtap2 dtap1 dtap0 dhyst1 dhyst0 dout]
+ luzar_input
.model luzar_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

alogic [dclk drst_n dstart dload dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dtap2 dtap1 dtap0 dhyst1 dhyst0
+ dout] [dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0 dcal dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dhalf dhys2 dhys1 dhys0 ddone] luzar_logic
* The compiled logic is linked into the run folder, because ngspice lowers
* the case of a path given in sim_args.
.model luzar_logic d_cosim simulation="ivlng" sim_args=["luzar_trim.vvp"]

aoutput [dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0 dcal dtrim5 dtrim4 dtrim3 dtrim2 dtrim1
+ dtrim0 dhalf dhys2 dhys1 dhys0 ddone]
+ [lsel7 lsel6 lsel5 lsel4 lsel3 lsel2 lsel1 lsel0 lcal ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0
+ lhalf lhys2 lhys1 lhys0 ldone] luzar_output
.model luzar_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

.ends luzar
