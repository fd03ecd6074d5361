package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests gds_writer.tcl]
source [file join $root tools luzar_antenna.tcl]
set scratch [makeDirectory antenna]
set cases [file join $root tests cases]

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return failed
}

# LAYOUT
# One NMOS gate 0.13 x 0.5 um (0.065 um2), its poly pad contacted up to a Metal4 line of
# 0.2 x 200 um, so Metal4 alone gives a ratio of 615.
proc gate_on_line {} {
    set shapes [list [gds_rect 1 0 0 0 1 0.5] [gds_rect 5 0 0.435 -0.3 0.565 1.0] \
        [gds_rect 5 0 0.3 1.0 0.7 1.4] [gds_rect 6 0 0.42 1.12 0.58 1.28]]
    foreach {metal via} {8 19 10 29 30 49} {
        lappend shapes [gds_rect $metal 0 0.2 0.9 0.8 1.5] [gds_rect $via 0 0.405 1.105 0.595 1.295]
    }
    lappend shapes [gds_rect 50 0 0.4 0.9 0.6 200.9]
    return $shapes
}

# An n+ diffusion of 2 um2 with its contact and Metal1 joined to the gate's pad
proc diode {} {
    return [list [gds_rect 1 0 3 0 5 1] [gds_rect 6 0 3.92 0.42 4.08 0.58] \
        [gds_rect 8 0 3.7 0.3 4.3 0.7] [gds_rect 8 0 0.2 0.9 4.3 1.1] [gds_rect 8 0 4.0 0.3 4.3 1.1]]
}

proc antenna_run {name shapes} {
    set gds [gds_write [file join $::scratch $name.gds] [list gate_line $shapes]]
    set folder [file join $::scratch $name]
    return [antenna_summary [antenna_check $gds gate_line [file join $folder check]] \
        [antenna_ratios $gds gate_line [file join $folder ratios]] [antenna_limits]]
}

# The kit's limits, Ant.b without a diode and Ant.e with one
set limits {unprotected 200.0 protected 20000.0}

proc item {category ratio} {
    return [list $category "0,0;0,1;1,1;1,0" [dict create sum_m1_tm2 $ratio has_diode 0]]
}

# KIT DECK
test deck-gate-on-line {one gate on a long Metal4 line is one violation, at its ratio} -body {
    set summary [antenna_run line [gate_on_line]]
    list [dict get $summary violations] [dict get $summary gates] [dict get $summary unprotected] \
        [expr {[dict get $summary worst_unprotected] > 615 && [dict get $summary worst_unprotected] < 640}] \
        [expr {[dict get $summary worst_percent] > 307 && [dict get $summary worst_percent] < 320}]
} -result {1 1 1 1 1}

test deck-diode {the same gate with a diode on its line passes} -body {
    set summary [antenna_run diode [concat [gate_on_line] [diode]]]
    list [dict get $summary violations] [dict get $summary unprotected] [dict exists $summary worst_unprotected] \
        [expr {[dict get $summary worst_protected] > 615}]
} -result {0 0 0 1}

test deck-no-layout {a missing layout fails} -body {
    fails {antenna_check [file join $scratch none.gds] gate_line [file join $scratch none]} {*wrote no report*}
} -result failed

test command-no-layout {the command exits 1 on a missing layout} -body {
    list [catch {exec tclsh [file join $root tools luzar_antenna.tcl] [file join $scratch none.gds]} message] \
        [string match {*there is no layout*} $message]
} -result {1 1}

test command-netlist {the command fails when the netlist holds other transistors than the deck's gates} -body {
    set gds [gds_write [file join $scratch netlist.gds] [list top [gate_on_line]]]
    list [catch {exec tclsh [file join $root tools luzar_antenna.tcl] $gds top [file join $scratch netlist] \
        --netlist [file join $cases antenna_netlist.spice]} message] \
        [string match {*found 1 gates where the extracted netlist has 6 transistors*} $message]
} -result {1 1}

# EXTRACTED NETLIST
test netlist-gates {fingers and multiples count, resistors and diodes do not} -body {
    list [netlist_gates [file join $cases antenna_netlist.spice] top] \
        [netlist_gates [file join $cases antenna_netlist.spice] other]
} -result {6 1}

test netlist-no-cell {a netlist without the top cell fails} -body {
    fails {netlist_gates [file join $cases antenna_netlist.spice] gate_line} {*has no subcircuit gate_line}
} -result failed

test netlist-missing {a missing netlist fails} -body {
    fails {netlist_gates [file join $cases none.spice] top} {there is no netlist*}
} -result failed

# REPORT FILES
test report-two-gates {three report items on two gates are two violations} -body {
    set items [antenna_items [file join $cases antenna_two_gates.lyrdb]]
    set summary [antenna_summary $items [list [item Ant.b_TopMetal2 250.25]] $limits]
    list [llength $items] [dict get $summary violations] [dict get $summary items] \
        [dict get [lindex $items 2 2] sum_m1_tm2]
} -result {3 2 3 250.25}

test report-cut {a report cut short fails} -body {
    fails {antenna_items [file join $cases antenna_cut.lyrdb]} {*cut short*}
} -result failed

test report-garbled {a value that cannot be read fails} -body {
    fails {antenna_items [file join $cases antenna_garbled.lyrdb]} {*cannot be read*}
} -result failed

test report-missing {a missing report fails} -body {
    fails {antenna_items [file join $cases none.lyrdb]} {*is missing}
} -result failed

# WORST RATIOS
test kit-limits {the limits are the kit's own Ant.b and Ant.e} -body {
    antenna_limits
} -result {unprotected 200.0 protected 20000.0}

test limits-scale {the share of a limit follows the limits given} -body {
    dict get [antenna_summary {} [list [item Ant.b_TopMetal2 150.0]] {unprotected 300.0 protected 20000.0}] \
        worst_percent
} -result 50.0

test report-no-gate-class {a class without a gate names its limit} -body {
    lindex [split [antenna_report [antenna_summary {} [list [item Ant.e_TopMetal2 4000.0]] $limits]] \n] 4
} -result "# no unprotected gate, so no worst unprotected ratio (limit 200.0)"

test worst-rising {the worst ratio of each class is picked with the larger last} -body {
    set summary [antenna_summary {} [list [item Ant.b_TopMetal2 12.5] [item Ant.b_TopMetal2 150.0] \
        [item Ant.e_TopMetal2 300.0] [item Ant.e_TopMetal2 4000.0] [item Ant.b_Metal4 900.0]] $limits]
    list [dict get $summary worst_unprotected] [dict get $summary worst_protected] [dict get $summary gates] \
        [dict get $summary unprotected]
} -result {150.0 4000.0 4 2}

test worst-falling {the worst ratio of each class is picked with the larger first} -body {
    set summary [antenna_summary {} [list [item Ant.b_TopMetal2 150.0] [item Ant.b_TopMetal2 12.5] \
        [item Ant.e_TopMetal2 4000.0] [item Ant.e_TopMetal2 300.0]] $limits]
    list [dict get $summary worst_unprotected] [dict get $summary worst_protected]
} -result {150.0 4000.0}

test worst-percent-rising {the worst share of a limit is picked with the larger last} -body {
    dict get [antenna_summary {} [list [item Ant.b_TopMetal2 150.0] [item Ant.e_TopMetal2 19000.0]] $limits] worst_percent
} -result 95.0

test worst-percent-falling {the worst share of a limit is picked with the larger first} -body {
    dict get [antenna_summary {} [list [item Ant.e_TopMetal2 4000.0] [item Ant.b_TopMetal2 150.0]] $limits] worst_percent
} -result 75.0

test worst-no-gate {a ratio run without a gate fails} -body {
    fails {antenna_summary {} [list [item Ant.b_Metal4 900.0]] $limits} {*found no gate}
} -result failed

test worst-no-ratio {a gate without its cumulative ratio fails} -body {
    fails {antenna_summary {} [list [list Ant.b_TopMetal2 "0,0;0,1" {has_diode 0}]] $limits} {*no cumulative ratio}
} -result failed

test report-lines {the printed lines carry both counts and one decimal} -body {
    antenna_report [dict create violations 0 items 0 gates 3 unprotected 1 worst_unprotected 150.04 \
        worst_protected 4000.0 worst_percent 75.02 limits $limits]
} -result "antenna_violations = 0\nantenna_report_items = 0\nantenna_gates = 3\nantenna_unprotected_gates = 1\nantenna_worst_unprotected_ratio = 150.0\nantenna_worst_protected_ratio = 4000.0\nantenna_worst_ratio_percent = 75.02"

cleanupTests
