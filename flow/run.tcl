set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tester luzar_log.tcl]
set luzar::root $root

namespace eval luzar {
    variable flow_corners {slow fast}
    variable flow_libs {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
    variable density_rules {
        AFil.g/g1 AFil.g2/g3 GFil.g LBE.i TM1.c/d TM2.c/d
        M1.j/k M2.j/k M3.j/k M4.j/k M5.j/k M1Fil.h/k M2Fil.h/k M3Fil.h/k M4Fil.h/k M5Fil.h/k
    }
}

# SECTIONS OF THE TIMING LOG
# timing.tcl brackets each report with its own markers.
proc luzar::flow_section {text name} {
    set pattern "LUZAR BEGIN $name\n(.*?)LUZAR END $name"
    if {![regexp -- $pattern $text -> body]} {
        error "report $name is missing"
    }
    return $body
}

# WORST SLACK
# Endpoint tables of report_checks -format end, one for each path group. The
# worst is taken over every endpoint of every group.
proc luzar::worst_slack {text} {
    variable number
    set worst ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line]
                || [regexp {^(max_delay/setup|min_delay/hold) group \S+$} $line]
                || [regexp {^Required\s+Actual$} $line]
                || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]} {
            continue
        }
        if {![regexp "^\\S+(?: \\(\[^)\]+\\))?\\s+($number)\\s+($number)\\s+($number) \\((MET|VIOLATED)\\)$" \
                $line -> required actual slack verdict]} {
            error "unparsed timing line '$line'"
        }
        if {($slack < 0) != ($verdict eq "VIOLATED")} {
            error "slack $slack marked $verdict"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "no timed endpoint"
    }
    return [expr {double($worst)}]
}

# LIMIT VIOLATIONS
# report_check_types -violators: slew, capacitance and fanout tables.
proc luzar::limit_violations {text} {
    variable number
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line]
                || [regexp {^max (slew|capacitance|fanout)$} $line]
                || [regexp {^Pin\s+Limit\s+(Slew|Cap|Fanout)\s+Slack$} $line]} {
            continue
        }
        if {![regexp "^\\S+\\s+$number\\s+$number\\s+$number \\((VIOLATED|MET)\\)$" $line -> verdict]} {
            error "unparsed limit line '$line'"
        }
        if {$verdict eq "VIOLATED"} {
            incr count
        }
    }
    return $count
}

# ANTENNAS
# check_antennas prints one count of nets and one of pins.
proc luzar::antenna_violations {text} {
    set total 0
    foreach kind {net pin} {
        set counts [regexp -all -inline -- "Found (\\d+) $kind violations\\." $text]
        if {[llength $counts] != 2} {
            error "antenna check gave no single count of $kind violations"
        }
        incr total [lindex $counts 1]
    }
    foreach line [split $text \n] {
        if {[string trim $line] ne "" && ![regexp {^\[INFO ANT-000[12]\] Found \d+ (net|pin) violations\.$} $line]} {
            error "unparsed antenna line '$line'"
        }
    }
    return $total
}

# ROUTING DRC
# The detailed router's report holds three lines for each violation, and is
# empty when there is none.
proc luzar::route_violations {text} {
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {![regexp {^(srcs:|bbox = )} $line]} {
            error "unparsed routing DRC line '$line'"
        }
    }
    return $count
}

# KLAYOUT DRC
# A complete report database, with one item for each marker. Markers of the
# deck's global density rules are counted apart, because those rules hold
# over the chip after its own fill, and a 130 um block cannot meet them.
proc luzar::drc_violations {text} {
    variable density_rules
    if {![regexp {<report-database>.*</report-database>\s*$} $text]} {
        error "DRC report is not a complete report database"
    }
    set markers 0
    set density 0
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        if {![regexp {<items/>} $text]} {
            error "DRC report has no items section"
        }
        set items ""
    }
    foreach item [regexp -all -inline {<item>.*?</item>} $items] {
        if {![regexp {<category>'?([^<']+)'?</category>} $item -> rule]} {
            error "DRC marker without a rule"
        }
        if {$rule in $density_rules} {
            incr density
        } else {
            incr markers
        }
    }
    if {$markers + $density != [regexp -all {<item>} $items]} {
        error "DRC items that do not close"
    }
    return [list $markers $density]
}

# FLOW
proc luzar::flow_main {} {
    variable flow_corners
    variable flow_libs
    set work [file join $luzar::root build flow]
    file delete -force $work
    file mkdir $work
    set flow_home $::env(FLOW_HOME)
    set config [file join $luzar::root flow config.mk]

    # RTL to final layout, then KLayout's DRC
    exec make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 finish drc \
        > [file join $work make.log] 2>@1

    set results [file join $work results ihp-sg13g2 luzar_trim base]
    set reports [file join $work reports ihp-sg13g2 luzar_trim base]
    set violations [luzar::route_violations [luzar::read_text [file join $reports 5_route_drc.rpt]]]
    lassign [luzar::drc_violations [luzar::read_text [file join $reports 6_drc.lyrdb]]] markers density
    incr violations $markers

    # TIMING OF EACH CORNER
    set slacks {}
    foreach corner $flow_corners {
        set ::env(LUZAR_ODB) [file join $results 6_final.odb]
        set ::env(LUZAR_SPEF) [file join $results 6_final.spef]
        set ::env(LUZAR_SDC) [file join $luzar::root flow luzar_trim.sdc]
        set ::env(LUZAR_LIB) [file join $flow_home platforms ihp-sg13g2 lib [dict get $flow_libs $corner]]
        set log [file join $work timing_$corner.log]
        exec openroad -no_init -threads 2 -exit [file join $luzar::root flow timing.tcl] > $log 2>@1
        set text [luzar::read_text $log]
        lappend slacks [luzar::worst_slack [luzar::flow_section $text setup]] \
            [luzar::worst_slack [luzar::flow_section $text hold]]
        incr violations [luzar::limit_violations [luzar::flow_section $text limits]]
        # Both sessions check the same routes, so antennas count once.
        set antennas [luzar::antenna_violations [luzar::flow_section $text antennas]]
        if {$corner eq [lindex $flow_corners 0]} {
            incr violations $antennas
        }
    }

    set metrics [luzar::read_text [file join $work logs ihp-sg13g2 luzar_trim base 6_report.json]]
    if {![regexp {"finish__design__instance__count__stdcell":\s*(\d+)} $metrics -> cells]} {
        error "no cell count in 6_report.json"
    }

    puts "cells = $cells"
    puts "density_markers = $density"
    puts "violations = $violations"
    foreach corner $flow_corners {setup hold} $slacks {
        puts "# $corner"
        puts "setup_slack_ns = [format %.3f $setup]"
        puts "hold_slack_ns = [format %.3f $hold]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {luzar::flow_main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
