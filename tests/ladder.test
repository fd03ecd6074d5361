package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] deck_harness.tcl]

set scratch [makeDirectory ladder]

# The stand-in takes one error for each tap, in volts, and the settings here fill in the rest.
proc run {name errors {settings {}}} {
    set stub {replace {../build/xschem/luzar_ladder.spice {stub_ladder.spice}}
        stub_cal_shift 0 stub_vin_slope 0 stub_dead_tap -1}
    foreach error $errors tap {0 1 2 3 4 5 6 7} {
        lappend stub stub_tap_error$tap $error
    }
    deck::run [file join $::scratch $name] ladder_taps [dict merge $stub $settings]
}

# The figures that a run prints: the worst error, the CAL shift, then each tap's error with VIN at VSS
proc figures {worst shift errors} {
    set result [list tap_error_mv $worst cal_shift_uv $shift]
    foreach error $errors tap {0 1 2 3 4 5 6 7} {
        lappend result tap${tap}_error_mv [expr {[string map {m e-3 u e-6} $error] * 1e3}]
    }
    return $result
}

# TAP ERROR
# The deck compares TAP with VREF x (7 + k)/21, so a ratio taken from the wrong end or a
# shifted tap would miss by a whole unit step of 28.6 mV. The tests allow 1 uV.
test taps-known {one tap 0.4 mV high, the others exact} -body {
    deck::expect [run taps-known {0 0 0 0.4m 0 0 0 0}] [figures 0.4 0 {0 0 0 0.4m 0 0 0 0}] 0.001
} -result ok

test taps-worst-first {tap 0 is the worst and lies below its ratio} -body {
    deck::expect [run taps-worst-first {-0.7m 0.2m -0.1m 0.3m 0 0.1m -0.2m 0.5m}] \
        [figures 0.7 0 {-0.7m 0.2m -0.1m 0.3m 0 0.1m -0.2m 0.5m}] 0.001
} -result ok

test taps-worst-last {tap 7 is the worst and tap 0 the next} -body {
    deck::expect [run taps-worst-last {-0.5m 0.2m -0.1m 0.3m 0 0.1m -0.2m 0.9m}] \
        [figures 0.9 0 {-0.5m 0.2m -0.1m 0.3m 0 0.1m -0.2m 0.9m}] 0.001
} -result ok

test taps-slow-corner {a 0.25 mV error at tap 5 with the slow corner's supply} -body {
    deck::expect [run taps-slow-corner {0 0 0 0 0 -0.25m 0 0} {vdd 1.08}] \
        [figures 0.25 0 {0 0 0 0 0 -0.25m 0 0}] 0.001
} -result ok

# Each tap's own signed error, so a spread over samples keeps the taps apart
test taps-each-signed {tap 3 high and tap 7 low, each under its own name} -body {
    deck::expect [run taps-each-signed {0 0.1m 0 0.4m 0 0 0 -0.3m}] \
        {tap_error_mv 0.4 cal_shift_uv 0 tap0_error_mv 0 tap1_error_mv 0.1 tap2_error_mv 0 tap3_error_mv 0.4
            tap4_error_mv 0 tap5_error_mv 0 tap6_error_mv 0 tap7_error_mv -0.3} 0.001
} -result ok

# Leakage into the tap grows with VIN, so the worst case is at VIN = VDD, 0.6 mV here
test taps-vin-high {an error that appears only with VIN at the upper rail} -body {
    deck::expect [run taps-vin-high {0 0 0 0 0 0 0 0} {stub_vin_slope 0.5m}] \
        [figures 0.6 0 {0 0 0 0 0 0 0 0}] 0.001
} -result ok

# A TAP that moves with CAL would shift the trim pass's reference, so the deck reports it.
test taps-cal-shift {CAL high moves TAP by 30 uV} -body {
    deck::expect [run taps-cal-shift {0 0 0 0 0 0 0 0} {stub_cal_shift 30u}] \
        [figures 0 30 {0 0 0 0 0 0 0 0}] 0.01
} -result ok

test taps-dead-select {a tap whose select line is cut gives no figure} -body {
    deck::voided [run taps-dead-select {0 0 0 0 0 0 0 0} {stub_dead_tap 4}] \
        {error: TAP is half a unit step*} [dict keys [figures 0 0 {0 0 0 0 0 0 0 0}]]
} -result void

test taps-no-reference {a VREF that does not reach the ladder gives no figure} -body {
    deck::voided [run taps-no-reference {0 0 0 0 0 0 0 0} {vref 0}] \
        {error: *} [dict keys [figures 0 0 {0 0 0 0 0 0 0 0}]]
} -result void

cleanupTests
