package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester luzar_logic.tcl]

proc logic_bench {name {rtl ""}} {
    luzar::logic_bench [temporaryDirectory] $name $rtl
}

# A copy of the RTL with a deliberate test bug from tests/cases applied.
proc planted_rtl {patch} {
    set copy [makeDirectory planted]
    file mkdir [file join $copy rtl]
    file copy -force [file join $::root rtl luzar_trim.sv] [file join $copy rtl]
    exec patch -s -p1 -d $copy -i [file join $::root tests cases $patch] 2>@1
    return [file join $copy rtl luzar_trim.sv]
}

test logic-reset {no output is unknown after reset, also in a pass} -body {
    set figures [logic_bench luzar_trim_reset_tb]
    list [luzar::figure $figures reset_unknowns] [luzar::figure $figures failures]
} -result {0.0 0.0}

test logic-pass {the pass ends at the rounded code for every offset, whatever HYST does} -body {
    set figures [logic_bench luzar_trim_pass_tb]
    list [luzar::figure $figures passes] [luzar::figure $figures failures] \
        [expr {[luzar::figure $figures late_misses] > 0}]
} -result {46.0 0.0 1}

test logic-hys-in-pass {hysteresis left on in a pass is reported by the pass and reset benches} -body {
    set rtl [planted_rtl hys_on_in_pass.patch]
    list [expr {[luzar::figure [logic_bench luzar_trim_pass_tb $rtl] failures] > 0}] \
        [expr {[luzar::figure [logic_bench luzar_trim_reset_tb $rtl] failures] > 0}]
} -cleanup {
    removeDirectory planted
} -result {1 1}

test logic-hys-reversed {thermometer lines in reverse order are reported by every bench that reads them} -body {
    set rtl [planted_rtl hys_lines_reversed.patch]
    set result {}
    foreach name {luzar_trim_pass_tb luzar_trim_reset_tb luzar_trim_load_tb} {
        lappend result [expr {[luzar::figure [logic_bench $name $rtl] failures] > 0}]
    }
    set result
} -cleanup {
    removeDirectory planted
} -result {1 1 1}

test logic-planted-missing {a planted bug that does not apply fails} -body {
    catch {planted_rtl hys_missing.patch}
} -cleanup {
    removeDirectory planted
} -result 1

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
