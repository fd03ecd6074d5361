package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow run.tcl]

proc case_text {name} {
    luzar::read_text [file join $::root tests cases $name]
}

proc section {name part} {
    luzar::flow_section [case_text $name] $part
}

# TIMING
test flow-setup {worst setup slack over both groups, the worst in the second} -body {
    luzar::worst_slack [section flow_timing.log setup]
} -result 59.24

test flow-hold {worst hold slack over both groups} -body {
    luzar::worst_slack [section flow_timing.log hold]
} -result 0.3

test flow-setup-violated {a violated endpoint in the first group is the worst} -body {
    luzar::worst_slack [section flow_timing_violated.log setup]
} -result -0.5

test flow-hold-violated {a violated endpoint after a met one is the worst} -body {
    luzar::worst_slack [section flow_timing_violated.log hold]
} -result -0.12

test flow-timing-garbled {a garbled slack fails} -body {
    luzar::worst_slack [section flow_timing_garbled.log setup]
} -returnCodes error -match glob -result {unparsed timing line*}

test flow-timing-short {a row without its slack fails} -body {
    luzar::worst_slack [section flow_timing_garbled.log hold]
} -returnCodes error -match glob -result {unparsed timing line*}

test flow-timing-empty {a report without endpoints fails} -body {
    luzar::worst_slack "max_delay/setup group clk\n\n"
} -returnCodes error -result {no timed endpoint}

test flow-timing-verdict {a negative slack marked MET fails} -body {
    luzar::worst_slack "sel\[1\] (output)   80.000   80.100   -0.100 (MET)\n"
} -returnCodes error -result {slack -0.100 marked MET}

test flow-section-missing {a report that is not in the log fails} -body {
    luzar::flow_section "LUZAR BEGIN setup\nLUZAR END setup\n" hold
} -returnCodes error -result {report hold is missing}

# LIMITS AND ANTENNAS
test flow-limits-none {an empty limit report has no violation} -body {
    luzar::limit_violations [section flow_timing.log limits]
} -result 0

test flow-limits {slew and capacitance violators are all counted} -body {
    luzar::limit_violations [section flow_timing_violated.log limits]
} -result 3

test flow-limits-garbled {an error in the limit report fails} -body {
    luzar::limit_violations [section flow_timing_garbled.log limits]
} -returnCodes error -match glob -result {unparsed limit line*}

test flow-antennas {nets and pins are added} -body {
    list [luzar::antenna_violations [section flow_timing.log antennas]] \
        [luzar::antenna_violations [section flow_timing_violated.log antennas]]
} -result {0 5}

test flow-antennas-missing {an antenna check without its pin count fails} -body {
    luzar::antenna_violations [section flow_timing_garbled.log antennas]
} -returnCodes error -result {antenna check gave no single count of pin violations}

# DRC
test flow-route-drc {each violation of the router's report counts once} -body {
    list [luzar::route_violations [case_text flow_route_drc.rpt]] [luzar::route_violations ""]
} -result {2 0}

test flow-route-drc-garbled {a line the router does not write fails} -body {
    luzar::route_violations "violation type: Short\nsegmentation fault\n"
} -returnCodes error -match glob -result {unparsed routing DRC line*}

test flow-drc {density markers are counted apart from the others} -body {
    luzar::drc_violations [case_text flow_drc.lyrdb]
} -result {1 2}

test flow-drc-truncated {a report database cut short fails} -body {
    luzar::drc_violations [case_text flow_drc_truncated.lyrdb]
} -returnCodes error -result {DRC report is not a complete report database}

test flow-report-missing {a report file that is not there fails} -body {
    luzar::read_text [file join [temporaryDirectory] 6_drc.lyrdb]
} -returnCodes error -match glob -result {*6_drc.lyrdb is missing}

cleanupTests
