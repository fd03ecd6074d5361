package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester luzar_model.tcl]
source [file join $root tools model_records.tcl]

proc case {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return failed
}

proc rounded {values {digits 4}} {
    set result {}
    foreach value $values {
        lappend result [format %.${digits}f $value]
    }
    return $result
}

# DELAY ERROR
test error-known {model against transistor, both signs, not swapped} -body {
    rounded [list [luzar::delay_error_pct 110 100] [luzar::delay_error_pct 90 100] \
        [luzar::delay_error_pct 100 110]] 2
} -result {10.00 -10.00 -9.09}

test error-garbled {a delay that is not a number fails} -body {
    fails {luzar::delay_error_pct 12x 100} {*not a number*}
} -result failed

test error-zero {a transistor delay of zero fails} -body {
    fails {luzar::delay_error_pct 100 0} {*not positive*}
} -result failed

# TRANSISTOR DELAY LOG
test transistor-edges {rise first, then fall, as the deck prints them} -body {
    luzar::transistor_delays [luzar::check_log [case model_delay_ok.log] deck_end]
} -result {165.771 129.95}

test transistor-one-edge {a log with one delay fails} -body {
    fails {luzar::transistor_delays [luzar::check_log [case model_delay_one_edge.log] deck_end]} \
        {*printed 1 delays*}
} -result failed

test transistor-stuck {a deck that reported OUT not following VIN fails} -body {
    fails {luzar::check_log [case model_delay_stuck.log] deck_end} {*does not follow*}
} -result failed

# MODEL OUTPUT
test model-result {rise and fall in that order} -body {
    luzar::model_result [case model_run_ok.txt]
} -result {167.9 144.4}

test model-stuck {a model run that printed an error fails} -body {
    fails {luzar::model_result [case model_run_stuck.txt]} {*does not follow*}
} -result failed

test model-cut {a model run that did not finish fails} -body {
    fails {luzar::model_result [case model_run_cut.txt]} {*did not finish*}
} -result failed

# PARAMETER ARITHMETIC
test complex-ratio {(1 + 2j) / (3 + 4j)} -body {
    rounded [luzar::complex_ratio 1 2 3 4]
} -result {0.4400 0.0800}

test complex-zero {division by a zero phasor fails} -body {
    fails {luzar::complex_ratio 1 2 0 0} {*zero phasor*}
} -result failed

test inverter-edge {intrinsic delay and slope from a fast and a slow ramp} -body {
    rounded [luzar::inverter_edge 9.2e-9 19.0e-9]
} -result {9.0000 0.1000}

test inverter-failed {a failed inverter measure fails} -body {
    fails {luzar::inverter_edge -1 19.0e-9} {*measures failed*}
} -result failed

# A knee of 100 nA at 0.5 V with an e-fold of 25 mV, no offset and no
# output conductance: held at 0.5 V by 100 nA and at 0.525 V by 271.8 nA.
test knee-high {level and e-fold of the high knee} -body {
    set drive_inner [expr {0.1e-6}]
    set drive_outer [expr {0.1e-6 * exp(1.0)}]
    set gm1 20e-6
    set itail 1.0
    rounded [luzar::knee $gm1 $itail 0.0 0.0 0.3 \
        [list [expr {$drive_inner / $gm1}] 0.5 [expr {$drive_outer / $gm1}] 0.525]]
} -result {0.5000 0.0250}

test knee-low {the low knee runs the other way} -body {
    set gm1 20e-6
    rounded [luzar::knee $gm1 1.0 0.0 0.0 0.3 \
        [list [expr {-0.2e-6 / $gm1}] 0.09 [expr {-0.2e-6 * exp(2.0) / $gm1}] 0.04]]
} -result {0.1073 0.0250}

test knee-none {n2 that moves less at the larger overdrive fails} -body {
    set gm1 20e-6
    fails {luzar::knee $gm1 1.0 0.0 0.0 0.3 [list 0.005 0.50 0.002 0.45]} {*no knee*}
} -result failed

# M4 BELOW SATURATION
# 20 fF at the trip level, 10 fF more at 0.15 V and 40 fF more at 0.12 V:
# 1 pF/V from 0.16 V down.
proc triode {trip held first} {
    lassign [luzar::triode_fit $trip $held $first] slope level
    return [list [format %.3f [expr {1e12 * $slope}]] [format %.4f $level]]
}

test triode-known {slope in pF/V and level of saturation} -body {
    triode 20e-15 [list 0.17 20e-15 0.15 30e-15 0.12 60e-15] 1
} -result {1.000 0.1600}

test triode-outwards {a saturated inner level moves the fit outwards} -body {
    triode 20e-15 [list 0.20 20e-15 0.15 30e-15 0.12 60e-15] 0
} -result {1.000 0.1600}

test triode-swapped {levels given outside in fail} -body {
    fails {luzar::triode_fit 20e-15 [list 0.12 60e-15 0.15 30e-15] 0} {*no growth*}
} -result failed

test triode-none {no growth below the trip level fails} -body {
    fails {luzar::triode_fit 20e-15 [list 0.15 20e-15 0.12 20e-15] 0} {*no growth*}
} -result failed

test triode-first {no level below the overdrive fails} -body {
    fails {luzar::triode_fit 20e-15 [list 0.15 30e-15 0.12 60e-15] -1} {*no held level*}
} -result failed

# DELAY DECK
test delay-deck {bench/delay.sp with this run's includes and an end marker} -body {
    set setup [dict create root $root header /run/header.spice netlist /run/cells.spice vref 0.6 tap 7]
    set text [luzar::delay_deck $setup]
    list [string match "LUZAR delay*" $text] \
        [regexp {\.include /run/header\.spice} $text] \
        [regexp {\.include \.\./netlist} $text] \
        [regexp {\.param vcm=0\.4\M} $text] \
        [regexp {echo "deck_end = 1"\n\.endc} $text]
} -result {1 1 0 1 1}

test delay-deck-changed {a delay deck without its two includes fails} -setup {
    set fake [makeDirectory fake_root]
    file mkdir $fake/bench
    set channel [open $fake/bench/delay.sp w]
    puts $channel "LUZAR delay\n.control\n.endc\n.end"
    close $channel
} -body {
    fails {luzar::delay_deck [dict create root $fake header h netlist n vref 0.6 tap 0]} {*two includes*}
} -result failed

# WIDTH ERROR
test width-error-known {model against transistor width, both signs, not swapped} -body {
    rounded [list [luzar::width_error_pct 3.3 3.0] [luzar::width_error_pct 2.7 3.0] \
        [luzar::width_error_pct 3.0 3.3]] 2
} -result {10.00 -10.00 -9.09}

test width-error-garbled {a width that is not a number fails} -body {
    fails {luzar::width_error_pct 3.0 6.2x} {*width '6.2x' is not a number*}
} -result failed

test width-error-zero {a transistor width of zero fails} -body {
    fails {luzar::width_error_pct 3.0 0} {*transistor width 0 mV is not positive*}
} -result failed

# TRANSISTOR WIDTHS
# Rising less falling trip point at HYST 1 to 3, in mV.
proc width_log {{map {}}} {
    luzar::check_log [string map $map [case model_width_ok.log]] deck_end
}

test widths-known {widths in order of the setting} -body {
    rounded [luzar::transistor_widths [width_log] 1.2] 3
} -result {3.000 6.200 12.000}

test widths-mid-rail {OUT between the rails at the end of a sweep fails} -body {
    fails {luzar::transistor_widths [width_log {"hyst2_up_end        =  1.199959e+00" "hyst2_up_end = 0.55"}] 1.2} \
        {*HYST 2, sweep end up_end*neither rail*}
} -result failed

test widths-wrong-state {an up sweep that starts with OUT high fails} -body {
    fails {luzar::transistor_widths [width_log {"hyst3_up_start      =  1.417352e-05" "hyst3_up_start = 1.19"}] 1.2} \
        {*not low, high, high, low*HYST 3 (1 1 1 0)*}
} -result failed

test widths-swapped {trip points in the wrong order fail} -body {
    fails {luzar::transistor_widths [width_log {2.015000e-01 1.985000e-01 1.985000e-01 2.015000e-01}] 1.2} \
        {*HYST 1: rising trip point 3.000 mV below the falling one*}
} -result failed

test widths-missing {a failed measure of a trip point fails} -body {
    fails {luzar::transistor_widths [width_log {"hyst2_fall          =  1.969000e-01" ""}] 1.2} \
        {*figure hyst2_fall is missing*}
} -result failed

# HYSTERESIS UNIT
test unit-known {least-squares unit of the three widths, 2k units each} -body {
    list [format %.4f [expr {1e3 * [luzar::hysteresis_step {4.0 8.0 16.0}]}]] \
        [format %.4f [expr {1e3 * [luzar::hysteresis_step {3.0 6.22 12.09}]}]]
} -result {1.0000 0.7595}

test unit-count {two widths for three settings fail} -body {
    fails {luzar::hysteresis_step {4.0 8.0}} {*2 widths for 3 settings*}
} -result failed

test unit-garbled {a width that is not a positive number fails} -body {
    list [fails {luzar::hysteresis_step {4.0 8x 16.0}} {*width '8x' at HYST 2*}] \
        [fails {luzar::hysteresis_step {4.0 8.0 -16.0}} {*at HYST 3 is not a positive number*}]
} -result {failed failed}

# WIDTH DECK
test width-span {k units of one step and the margin either side of the trip point} -body {
    list [rounded [luzar::width_span 0.2 1e-3 1]] [rounded [luzar::width_span 0.2 1e-3 3]]
} -result {{0.1965 0.2035} {0.1905 0.2095}}

test width-span-setting {a setting outside 0 to 3 fails} -body {
    fails {luzar::width_span 0.2 1e-3 4} {*HYST setting 4 is not 0 to 3*}
} -result failed

test width-lines {HYST 2 drives the first two thermometer lines} -body {
    luzar::set_hyst_lines 2 1.2
} -result {{alter v.xcontrols.vhys0 dc=1.2} {alter v.xcontrols.vhys1 dc=1.2} {alter v.xcontrols.vhys2 dc=0}}

test width-deck {each setting sweeps up, then down, between its own ends} -body {
    set setup [dict create root $root header /run/header.spice netlist /run/cells.spice vdd 1.2 vref 0.6 tap 0]
    set text [luzar::width_deck $setup 0.2 1e-3]
    list [regexp -all {alter v\.xcontrols\.vhys2 dc=1\.2} $text] \
        [regexp {dc vsig 0\.1965000 0\.2035000 50u\n} $text] \
        [regexp {dc vsig 0\.2035000 0\.1965000 -50u\n} $text] \
        [regexp {dc vsig 0\.1905000 0\.2095000 50u\n[^\n]*up_start find v\(out\) at=0\.1905500\n} $text] \
        [regexp -all {rise=1} $text] [regexp -all {fall=1} $text] \
        [regexp {echo "deck_end = 1"\n\.endc} $text]
} -result {1 1 1 1 3 3 1}

# MODEL WIDTH OUTPUT
test model-width-result {the width of a model run} -body {
    luzar::model_width_result [case model_width_run_ok.txt]
} -result 3.025

test model-width-stuck {a model run that printed an error fails} -body {
    fails {luzar::model_width_result [case model_width_run_stuck.txt]} {*not low, high, low*}
} -result failed

test model-width-cut {a model run that did not finish fails} -body {
    fails {luzar::model_width_result [case model_width_run_cut.txt]} {*did not finish*}
} -result failed

# MODEL IN ICARUS
proc model_cases {} {
    set compiled [file join [temporaryDirectory] model_cases.vvp]
    exec iverilog -g2012 -Wall -s model_cases_tb -o $compiled \
        [file join $::root model luzar_comp.sv] [file join $::root tests cases model_cases_tb.sv] 2>@1
    set text [exec vvp -n $compiled]
    file delete $compiled
    return [luzar::figures $text]
}

set cases [model_cases]

test model-trim {code +5 with and without HALF, and code -5, step 1 mV} -body {
    set result {}
    foreach name {plus5 plus5_half minus5_half minus5} {
        lappend result [format %.2f [luzar::figure $cases ${name}_vtrim_mv]]
    }
    set result
} -result {5.00 4.50 -4.50 -5.00}

test model-trip {OUT low 0.2 mV below and high 0.2 mV above offset plus correction} -body {
    set result {}
    foreach name {plus5 plus5_half minus5_half minus5} {
        lappend result [expr {int([luzar::figure $cases ${name}_below])}] \
            [expr {int([luzar::figure $cases ${name}_above])}]
    }
    set result
} -result {0 1 0 1 0 1 0 1}

test model-n2-hold {n2 stays within its limits in a 2 us hold, at taps 0.2 and 0.4 V} -body {
    set result {}
    foreach k {0 1} {
        set low [luzar::figure $cases hold${k}_n2_min]
        set high [luzar::figure $cases hold${k}_n2_max]
        lappend result [expr {$low >= [luzar::figure $cases hold${k}_n2_end] - 1e-9}] \
            [expr {$high <= [luzar::figure $cases hold${k}_n2_high] + 1e-9}] \
            [expr {int([luzar::figure $cases hold${k}_out])}]
    }
    lappend result [format %.3f [expr {[luzar::figure $cases hold1_n2_high] - [luzar::figure $cases hold0_n2_high]}]]
} -result {1 1 0 1 1 0 0.200}

test model-knee-trip {a knee near the trip level leaves the trip point within 20 uV} -body {
    list [expr {int([luzar::figure $cases knee_below])}] [expr {int([luzar::figure $cases knee_above])}]
} -result {0 1}

test model-hysteresis {OUT held inside and switched outside 2, 4 and 8 units of half a step} -body {
    set result {}
    foreach name {hys1 hys2 hys3} {
        foreach check {held_low rose held_high fell} {
            lappend result [expr {int([luzar::figure $cases ${name}_$check])}]
        }
    }
    set result
} -result {0 1 1 0 0 1 1 0 0 1 1 0}

# Widths of the hysteresis bench at an offset of 2 mV and a unit of 0.5 mV.
set hysteresis [luzar::compile_model [temporaryDirectory] hysteresis]
set known [dict create offset 2e-3 hys_step 0.5e-3]

test model-width-known {2 and 8 units either side of the offset, on ramps past both trip points} -body {
    list [format %.1f [luzar::model_width $hysteresis $known 0.2 1 0.1975 0.2065]] \
        [format %.1f [luzar::model_width $hysteresis $known 0.2 3 0.1945 0.2095]]
} -result {2.0 8.0}

test model-width-short {a ramp that stops below the rising trip point fails} -body {
    fails {luzar::model_width $hysteresis $known 0.2 3 0.1945 0.2055} {*not low, high, low*}
} -result failed

file delete $hysteresis

# RECORDS
test records-worst {largest magnitude, in both orders and signs} -body {
    list [luzar::worst {0.1 -0.4 0.3}] [luzar::worst {0.3 -0.4 0.1}] [luzar::worst {-0.2 0.5}] \
        [luzar::worst {0.5 -0.2}]
} -result {-0.4 -0.4 0.5 0.5}

test records-worst-empty {no values fails} -body {
    fails {luzar::worst {}} {*no values*}
} -result failed

test records-histogram {counts in 0.1 mV bins, edges to the upper bin} -body {
    luzar::histogram {-0.15 -0.05 0.0 0.05 0.1 0.12} 0.1 -0.2 0.2
} -result {-0.2 1 -0.1 1 0.0 2 0.1 2}

test records-histogram-outside {a value outside the bins fails} -body {
    fails {luzar::histogram {0.0 0.3} 0.1 -0.2 0.2} {*outside*}
} -result failed

test records-parameters {parameters of one tap from the bench's print} -body {
    set text [case model_bench_print.txt]
    set parameters [luzar::bench_parameters $text 7]
    list [format %.4e [dict get $parameters gm1]] [dict get $parameters vtap] \
        [dict exists $parameters n2_low_10mv] [dict exists $parameters gm1_x]
} -result {2.1821e-05 0.4000007 1 0}

test records-parameters-missing {a print without the tap fails} -body {
    fails {luzar::bench_parameters [case model_bench_print.txt] 3} {*no parameters of tap 3*}
} -result failed

test records-dies {the die list has the fixed seed's first offsets} -body {
    set dies [luzar::die_offsets 4 1.0e-3 0.5e-3 17]
    list [llength $dies] [string equal $dies [luzar::die_offsets 4 1.0e-3 0.5e-3 17]]
} -result {4 1}

cleanupTests
