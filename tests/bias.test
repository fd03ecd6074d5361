package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] deck_harness.tcl]

set scratch [makeDirectory bias]

# A bias deck run on a stand-in cell, with every branch exact unless the settings say otherwise
proc run {name settings {stand_in stub_bias.spice}} {
    set base [list replace [list ../build/xschem/luzar_bias.spice [list $stand_in]] \
        stub_vbp_ratio 1 stub_vbp2_ratio 1 stub_unit_r 1meg stub_lambda 0]
    deck::run [file join $::scratch $name] bias_branch [dict merge $base $settings]
}

set branch_figures {vbp_error_pct vbp2_error_pct branch_error_pct}

# KNOWN ANSWERS
# The stand-in's branches are exact ratios, so the figures are held to 0.001 %.
test branch-exact {both branches equal to IBIAS give no error} -body {
    deck::expect [run branch-exact {}] {
        vbp_error_pct 0 vbp2_error_pct 0 branch_error_pct 0
    } 0.001
} -result ok

test branch-low-high {vbp 3 % low, vbp2 2 % high, so the low one is the worst} -body {
    deck::expect [run branch-low-high {stub_vbp_ratio 0.97 stub_vbp2_ratio 1.02}] {
        vbp_error_pct -3 vbp2_error_pct 2 branch_error_pct -3
    } 0.001
} -result ok

test branch-high-low {the same errors on the other lines, so vbp2 is the worst} -body {
    deck::expect [run branch-high-low {stub_vbp_ratio 1.02 stub_vbp2_ratio 0.97}] {
        vbp_error_pct 2 vbp2_error_pct -3 branch_error_pct -3
    } 0.001
} -result ok

test branch-positive-worst {a high branch larger than the low one is kept with its sign} -body {
    deck::expect [run branch-positive-worst {stub_vbp_ratio 0.98 stub_vbp2_ratio 1.04}] {
        vbp_error_pct -2 vbp2_error_pct 4 branch_error_pct 4
    } 0.001
} -result ok

# With an output conductance in the probe, the drain levels show: 0.45 V under VDD on vbp
# and half of VDD on vbp2. Swapped levels would give 6 % and 4.5 %.
test branch-drain-levels {probe drains at VDD - 0.45 V and VDD / 2} -body {
    deck::expect [run branch-drain-levels {stub_lambda 0.1}] {
        vbp_error_pct 4.5 vbp2_error_pct 6 branch_error_pct 6
    } 0.001
} -result ok

# A deck that read the nominal 1 uA in place of the fed current would give -10 % here.
test branch-slow-corner {the slow corner's supply and bias current} -body {
    deck::expect [run branch-slow-corner {vdd 1.08 ibias 0.9e-06 stub_lambda 0.1}] {
        vbp_error_pct 4.5 vbp2_error_pct 5.4 branch_error_pct 5.4
    } 0.001
} -result ok

# BROKEN INPUTS
test branch-no-bias {no current into IBIAS gives no figure} -body {
    deck::voided [run branch-no-bias {ibias 0}] {error: no current into IBIAS} $branch_figures
} -result void

test branch-open-line {an undriven vbp2 gives no figure} -body {
    deck::voided [run branch-open-line {} stub_bias_open.spice] \
        {error: operating point failed} $branch_figures
} -result void

cleanupTests
