package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] layout luzar_draw.tcl]

# METAL4 CLASHES
# Lines count 0.36 um wide, so two parallel lines clash below 0.57 um between their centres.
test clash-near {two nets 0.4 um apart with overlapping spans clash} -body {
    line_clashes {{inp 10.0 0 10.0 50} {tap 10.4 20 10.4 80}}
} -result {{inp tap}}

test clash-other-order {the same pair listed the other way round} -body {
    line_clashes {{tap 10.4 20 10.4 80} {inp 10.0 0 10.0 50}}
} -result {{tap inp}}

test clash-spacing {0.56 um apart clashes and 0.58 um apart does not} -body {
    list [line_clashes {{inp 10.0 0 10.0 50} {tap 10.56 0 10.56 50}}] \
        [line_clashes {{inp 10.0 0 10.0 50} {tap 10.58 0 10.58 50}}]
} -result {{{inp tap}} {}}

test clash-ends {lines in one column clash when their ends come within 0.57 um} -body {
    list [line_clashes {{inp 10.0 0 10.0 50} {tap 10.0 50.56 10.0 80}}] \
        [line_clashes {{inp 10.0 50 10.0 0} {tap 10.0 80 10.0 50.58}}]
} -result {{{inp tap}} {}}

test clash-crossing {a horizontal line across a vertical one of another net clashes} -body {
    list [line_clashes {{o2 0 40.6 20 40.6} {vbp2 10 30 10 60}}] \
        [line_clashes {{o2 20 40.6 0 40.6} {vbp2 10 41.2 10 60}}]
} -result {{{o2 vbp2}} {}}

test clash-same-net {pieces of one net never clash} -body {
    line_clashes {{o2 10.0 0 10.0 50} {o2 10.0 50 30 50}}
} -result {}

test clash-garbled {a line without a number fails} -body {
    line_clashes {{inp ten 0 10 50} {tap 10.4 20 10.4 80}}
} -returnCodes error -match glob -result {*}

cleanupTests
