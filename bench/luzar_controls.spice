.subckt luzar_controls VDD VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 params: tap=0 code=0 cal=0 half=0 hyst=0
* The code is signed, from -31 to +31. A positive code steers the units to n2 and raises the trip point.

* SELECT
vsel0 lsel0 VSS {(tap==0)*vdd}
vsel1 lsel1 VSS {(tap==1)*vdd}
vsel2 lsel2 VSS {(tap==2)*vdd}
vsel3 lsel3 VSS {(tap==3)*vdd}
vsel4 lsel4 VSS {(tap==4)*vdd}
vsel5 lsel5 VSS {(tap==5)*vdd}
vsel6 lsel6 VSS {(tap==6)*vdd}
vsel7 lsel7 VSS {(tap==7)*vdd}
vcal lcal VSS {(cal!=0)*vdd}
vhalf lhalf VSS {(half!=0)*vdd}

* TRIM CODE
vtrim0 ltrim0 VSS {(floor(abs(code))-2*floor(abs(code)/2))*vdd}
vtrim1 ltrim1 VSS {(floor(abs(code)/2)-2*floor(abs(code)/4))*vdd}
vtrim2 ltrim2 VSS {(floor(abs(code)/4)-2*floor(abs(code)/8))*vdd}
vtrim3 ltrim3 VSS {(floor(abs(code)/8)-2*floor(abs(code)/16))*vdd}
vtrim4 ltrim4 VSS {(floor(abs(code)/16)-2*floor(abs(code)/32))*vdd}
vtrim5 ltrim5 VSS {(code>0)*vdd}

* HYSTERESIS
* hyst is the setting of HYST[1:0], 0 to 3, decoded as the logic decodes it: thermometer lines of 2, 2 and 4 units.
vhys0 lhys0 VSS {(hyst>=1)*vdd}
vhys1 lhys1 VSS {(hyst>=2)*vdd}
vhys2 lhys2 VSS {(hyst>=3)*vdd}

* BUFFERS
xbsel0 SEL0 lsel0 VDD VSS sg13g2_buf_1
xbsel1 SEL1 lsel1 VDD VSS sg13g2_buf_1
xbsel2 SEL2 lsel2 VDD VSS sg13g2_buf_1
xbsel3 SEL3 lsel3 VDD VSS sg13g2_buf_1
xbsel4 SEL4 lsel4 VDD VSS sg13g2_buf_1
xbsel5 SEL5 lsel5 VDD VSS sg13g2_buf_1
xbsel6 SEL6 lsel6 VDD VSS sg13g2_buf_1
xbsel7 SEL7 lsel7 VDD VSS sg13g2_buf_1
xbcal CAL lcal VDD VSS sg13g2_buf_1
xbhalf HALF lhalf VDD VSS sg13g2_buf_1
xbtrim0 TRIM0 ltrim0 VDD VSS sg13g2_buf_1
xbtrim1 TRIM1 ltrim1 VDD VSS sg13g2_buf_1
xbtrim2 TRIM2 ltrim2 VDD VSS sg13g2_buf_1
xbtrim3 TRIM3 ltrim3 VDD VSS sg13g2_buf_1
xbtrim4 TRIM4 ltrim4 VDD VSS sg13g2_buf_1
xbtrim5 TRIM5 ltrim5 VDD VSS sg13g2_buf_1
xbhys0 HYS0 lhys0 VDD VSS sg13g2_buf_1
xbhys1 HYS1 lhys1 VDD VSS sg13g2_buf_1
xbhys2 HYS2 lhys2 VDD VSS sg13g2_buf_1
.ends luzar_controls
