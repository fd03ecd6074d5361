* Stand-ins for the bias deck. The diode sets vbp and vbp2 so that eight probe units carry
* IBIAS times stub_vbp_ratio and stub_vbp2_ratio. The unit's current is (VDD - gate) over
* stub_unit_r at W/L = 1/4, times (1 + stub_lambda x its source-drain voltage).
.subckt luzar_bias VDD VSS IBIAS VBP VBP2
rdiode IBIAS VSS 500k
bvbp VBP VSS V=v(VDD) - {stub_vbp_ratio}*v(IBIAS)/500k*{stub_unit_r}/8
bvbp2 VBP2 VSS V=v(VDD) - {stub_vbp2_ratio}*v(IBIAS)/500k*{stub_unit_r}/8
.ends luzar_bias
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
bchannel s d I={4*w/l}*(v(s) - v(g))/{stub_unit_r}*(1 + {stub_lambda}*(v(s) - v(d)))
.ends sg13_lv_pmos
