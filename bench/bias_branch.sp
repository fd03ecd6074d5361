LUZAR bias alone, vbp and vbp2 branch currents against IBIAS
.include ../build/xschem/luzar_bias.spice

* BIAS
xdut VDD 0 IBIAS vbp vbp2 luzar_bias

* SUPPLY PINS
vdd VDD 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply IBIAS {ibias}

* BRANCH PROBES
* The branch currents flow inside the cell, so each line drives one copy of the tail unit,
* as the core's units see it. Each copy's drain is held where its counterpart in the core
* sits: the tail's common source about 0.45 V under VDD on vbp, and M7's o2 at mid-supply
* on vbp2. A 0 V source in each drain reads the current.
xprobe_vbp probe_vbp vbp VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
vsense_vbp probe_vbp level_vbp 0
vlevel_vbp level_vbp 0 {vdd-0.45}
xprobe_vbp2 probe_vbp2 vbp2 VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
vsense_vbp2 probe_vbp2 level_vbp2 0
vlevel_vbp2 level_vbp2 0 {vdd/2}

.control
save i(vbias) i(vsense_vbp) i(vsense_vbp2)
op

* BRANCH ERRORS
* A failed operating point leaves empty vectors or none at all, not an error, and a test on
* a missing vector is false, so the figures sit in the true branch.
if length(i(vbias)) > 0 & length(i(vsense_vbp)) > 0 & length(i(vsense_vbp2)) > 0
  let bias_current = -i(vbias)
  if bias_current < 1n
    echo error: no current into IBIAS
  else
    * Each diode holds 8 units, so one unit carries an eighth of its branch
    let vbp_error_pct = 100*(8*i(vsense_vbp)/bias_current - 1)
    let vbp2_error_pct = 100*(8*i(vsense_vbp2)/bias_current - 1)
    let branch_error_pct = vbp_error_pct
    if abs(vbp2_error_pct) > abs(vbp_error_pct)
      let branch_error_pct = vbp2_error_pct
    end
    echo vbp_error_pct = $&vbp_error_pct
    echo vbp2_error_pct = $&vbp2_error_pct
    echo branch_error_pct = $&branch_error_pct
  end
else
  echo error: operating point failed
end
.endc
.end
