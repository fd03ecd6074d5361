package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] layout luzar_draw.tcl]

# METAL4 CLASHES
test clash-near {two nets 0.4 um apart with overlapping spans clash} -body {
    line_clashes {{inp 10.0 0 50} {tap 10.4 20 80}}
} -result {{inp tap}}

test clash-other-order {the same pair listed the other way round} -body {
    line_clashes {{tap 10.4 20 80} {inp 10.0 0 50}}
} -result {{tap inp}}

test clash-ends {lines in one column clash when their ends come within 0.51 um} -body {
    list [line_clashes {{inp 10.0 0 50} {tap 10.0 50.4 80}}] \
        [line_clashes {{inp 10.0 0 50} {tap 10.0 50.6 80}}]
} -result {{{inp tap}} {}}

test clash-spacing {0.5 um apart clashes and 0.52 um apart does not} -body {
    list [line_clashes {{inp 10.0 0 50} {tap 10.5 0 50}}] [line_clashes {{inp 10.0 0 50} {tap 10.52 0 50}}]
} -result {{{inp tap}} {}}

test clash-same-net {pieces of one net never clash} -body {
    line_clashes {{o2 10.0 0 50} {o2 10.1 20 80}}
} -result {}

test clash-garbled {a line without a number fails} -body {
    line_clashes {{inp ten 0 50} {tap 10.4 20 80}}
} -returnCodes error -match glob -result {*}

cleanupTests
