* Stand-in for the output buffer: OUT equals O2 exactly at stub_outbuf_trip, where the current
* from VDD is stub_outbuf_crowbar. A non-zero stub_outbuf_tilt moves the current's peak off the trip level.
.subckt luzar_outbuf VDD VSS O2 OUT
bout OUT VSS V=v(VDD)/(1 + (v(VDD)/{stub_outbuf_trip} - 1)*exp(40*(v(O2) - {stub_outbuf_trip})))
bcrowbar VDD VSS I={stub_outbuf_crowbar}*exp({stub_outbuf_tilt}*(v(O2) - {stub_outbuf_trip}) - ((v(O2) - {stub_outbuf_trip})/0.1)**2)
.ends luzar_outbuf
