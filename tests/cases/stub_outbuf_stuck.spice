* Stand-in for an output buffer whose input is open: OUT stays high whatever O2 does.
.subckt luzar_outbuf VDD VSS O2 OUT
bout OUT VSS V=v(VDD)
bcrowbar VDD VSS I={stub_outbuf_crowbar}
.ends luzar_outbuf
