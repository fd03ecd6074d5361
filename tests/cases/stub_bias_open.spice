* Stand-ins for the bias deck with vbp2 left undriven, as a cell with a lost VBP2 strap.
.subckt luzar_bias VDD VSS IBIAS VBP VBP2
rdiode IBIAS VSS 500k
bvbp VBP VSS V=v(VDD) - {stub_vbp_ratio}*v(IBIAS)/500k*{stub_unit_r}/8
.ends luzar_bias
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
bchannel s d I={4*w/l}*(v(s) - v(g))/{stub_unit_r}*(1 + {stub_lambda}*(v(s) - v(d)))
.ends sg13_lv_pmos
