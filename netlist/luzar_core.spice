.subckt luzar_core VDD VSS INP INM VBP VBP2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT O2
xcomp VDD VSS INP INM VBP n1 n2 O2 VBP2 luzar_comp
xdac VDD VSS VBP n1 n2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2 OUT luzar_trimdac
.ends luzar_core
