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

test logic-output {a bench output ending at its own finish gives its figures} -body {
    set text "FAIL rounding_0: code -10, expected -11\nfailures = 1\nreset_unknowns = 0\nbench.sv:9: \$finish called at 5 (1ps)\n"
    list [luzar::figure [luzar::logic_output bench $text] failures] [luzar::logic_misses $text]
} -result {1.0 {{FAIL rounding_0: code -10, expected -11}}}

test logic-output-unfinished {a bench output without its finish fails} -body {
    luzar::logic_output bench "failures = 0\n"
} -returnCodes error -result {bench did not finish}

test logic-output-no-figure {a bench output without failures fails} -body {
    luzar::logic_output bench "passes = 3\nbench.sv:9: \$finish called at 5 (1ps)\n"
} -returnCodes error -result {figure failures is missing}

test logic-output-twice {a bench output with failures printed twice fails} -body {
    luzar::logic_output bench "failures = 0\nfailures = 0\n\$finish called\n"
} -returnCodes error -result {figure failures was printed 2 times}

test logic-model-compiles {the sign-off bench compiles with the model} -body {
    set compiled [file join [temporaryDirectory] luzar_trim_model_tb.vvp]
    exec iverilog -g2012 -Wall -s luzar_trim_model_tb -o $compiled \
        {*}[luzar::logic_sources luzar_trim_model_tb] 2>@1
    set made [file exists $compiled]
    file delete $compiled
    set made
} -result 1

test logic-command {the command prints both figures of the logic rows} -body {
    set text [exec tclsh [file join $root tester luzar_logic.tcl]]
    set figures [luzar::figures $text]
    list [luzar::figure $figures reset_unknowns] [luzar::figure $figures failures]
} -result {0.0 0.0}

cleanupTests
