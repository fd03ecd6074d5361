.subckt luzar_controls VDD VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 params: tap=0 code=0 cal=0 half=0 hyst=0

* SELECT
vsel0 SEL0 VSS {(tap==0)*vdd}
vsel1 SEL1 VSS {(tap==1)*vdd}
vsel2 SEL2 VSS {(tap==2)*vdd}
vsel3 SEL3 VSS {(tap==3)*vdd}
vsel4 SEL4 VSS {(tap==4)*vdd}
vsel5 SEL5 VSS {(tap==5)*vdd}
vsel6 SEL6 VSS {(tap==6)*vdd}
vsel7 SEL7 VSS {(tap==7)*vdd}
vcal CAL VSS {(cal!=0)*vdd}
vhalf HALF VSS {(half!=0)*vdd}

* TRIM CODE
vtrim0 TRIM0 VSS {(floor(abs(code))-2*floor(abs(code)/2))*vdd}
vtrim1 TRIM1 VSS {(floor(abs(code)/2)-2*floor(abs(code)/4))*vdd}
vtrim2 TRIM2 VSS {(floor(abs(code)/4)-2*floor(abs(code)/8))*vdd}
vtrim3 TRIM3 VSS {(floor(abs(code)/8)-2*floor(abs(code)/16))*vdd}
vtrim4 TRIM4 VSS {(floor(abs(code)/16)-2*floor(abs(code)/32))*vdd}
vtrim5 TRIM5 VSS {(code>0)*vdd}

* HYSTERESIS
* hyst is the setting of HYST[1:0], 0 to 3, decoded as the logic decodes it: thermometer lines of 2, 2 and 4 units.
vhys0 HYS0 VSS {(hyst>=1)*vdd}
vhys1 HYS1 VSS {(hyst>=2)*vdd}
vhys2 HYS2 VSS {(hyst>=3)*vdd}
.ends luzar_controls
