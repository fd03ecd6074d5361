package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester luzar_logic.tcl]

proc logic_bench {name} {
    luzar::logic_bench [temporaryDirectory] $name
}

test logic-reset {no output is unknown after reset, also in a pass} -body {
    set figures [logic_bench luzar_trim_reset_tb]
    list [luzar::figure $figures reset_unknowns] [luzar::figure $figures failures]
} -result {0.0 0.0}

test logic-pass {the pass ends at the rounded code for every offset} -body {
    set figures [logic_bench luzar_trim_pass_tb]
    list [luzar::figure $figures passes] [luzar::figure $figures failures] \
        [expr {[luzar::figure $figures late_misses] > 0}]
} -result {28.0 0.0 1}

test logic-load {a loaded code stays while TAP moves the threshold} -body {
    luzar::figure [logic_bench luzar_trim_load_tb] failures
} -result 0.0

test logic-cosim {the vector wrapper compiles as the only top module} -body {
    set compiled [file join [temporaryDirectory] luzar_cosim.vvp]
    exec iverilog -g2012 -Wall -s luzar_cosim -o $compiled \
        [file join $root rtl luzar_trim.sv] [file join $root rtl luzar_cosim.sv] 2>@1
    set made [file exists $compiled]
    file delete $compiled
    set made
} -result 1

test logic-missing-bench {a bench that is not there fails} -body {
    catch {logic_bench luzar_trim_missing_tb}
} -result 1

test logic-command {the command prints both figures of the logic rows} -body {
    set text [exec tclsh [file join $root tester luzar_logic.tcl]]
    set figures [luzar::figures $text]
    list [luzar::figure $figures reset_unknowns] [luzar::figure $figures failures]
} -result {0.0 0.0}

cleanupTests
