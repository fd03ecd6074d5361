# Runs the kit's KLayout antenna deck on a drawn cell and reports its violations and the worst
# cumulative metal ratio of any gate. Sign-off does not check antennas, so this is the project's own row.

package require fileutil

# KIT FILES
proc antenna_kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set drc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc]
    set kit [dict create \
        runner [file join $drc run_drc.py] \
        deck [file join $drc rule_decks antenna.drc] \
        defaults [file join $drc rule_decks sg13g2_tech_default.json] \
        rules [file normalize [file join $drc .. .. python sg13g2_pycell_lib sg13g2_tech_mod.json]]]
    dict for {key path} $kit {
        if {![file isfile $path]} {
            error "the kit has no $key file at $path"
        }
    }
    return $kit
}

proc antenna_python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# The kit's own Ant.b and Ant.e ratios, as its runs use them
proc antenna_limits {} {
    set text [fileutil::cat [dict get [antenna_kit] defaults]]
    set limits {}
    foreach rule {Ant_b Ant_e} class {unprotected protected} {
        if {[llength [regexp -all -inline "\"$rule\"\\s*:" $text]] != 1
                || ![regexp "\"$rule\"\\s*:\\s*(\[0-9.\]+)" $text -> value]} {
            error "the kit's rule values have no single $rule"
        }
        dict set limits $class $value
    }
    return $limits
}

# REPORT
# Each item of a KLayout report database as {category polygon values}, values a dict of the
# net properties that the deck attaches ({} for rules that attach none).
proc antenna_items {path} {
    if {![file isfile $path]} {
        error "the antenna report $path is missing"
    }
    set text [fileutil::cat $path]
    if {![regexp {</report-database>\s*$} $text]} {
        error "the antenna report $path is cut short"
    }
    if {![regexp {<items>(.*)</items>} $text -> body] && ![regexp {<items/>} $text]} {
        error "the antenna report $path has no item list"
    }
    set items {}
    if {![info exists body]} {
        return $items
    }
    set rest [string trim [regsub -all {<item>.*?</item>} $body ""]]
    if {$rest ne ""} {
        error "the antenna report $path holds text outside its items: [string range $rest 0 60]"
    }
    foreach {match item} [regexp -all -inline {<item>(.*?)</item>} $body] {
        if {![regexp {<category>'?([^<']+)'?</category>} $item -> category]} {
            error "an item of $path has no category"
        }
        set polygon ""
        set values {}
        foreach {whole value} [regexp -all -inline {<value>([^<]*)</value>} $item] {
            if {[regexp {^polygon: \(([^)]*)\)$} $value -> points]} {
                set polygon $points
            } elseif {[regexp {^\[#(\w+)\] float: ([-+0-9.eE]+|nan|inf)$} $value -> name number]} {
                if {![string is double -strict $number]} {
                    error "an item of $path has a value that is not a number: $value"
                }
                dict set values $name $number
            } else {
                error "an item of $path has a value that cannot be read: $value"
            }
        }
        if {$polygon eq ""} {
            error "an item of $path in $category has no polygon"
        }
        lappend items [list $category $polygon $values]
    }
    return $items
}

# RUNS
# The kit's own run, at the kit's limits. run_drc.py exits 1 on violations and on a crash alike,
# so the report decides: a crash leaves none, or one without items.
proc antenna_check {gds top folder} {
    set kit [antenna_kit]
    file delete -force $folder
    file mkdir $folder
    set status [catch {exec [antenna_python] [dict get $kit runner] --path=$gds --topcell=$top --antenna_only \
        --density_thr=1 --run_dir=$folder >& [file join $folder run.log]}]
    set report [file join $folder [file rootname [file tail $gds]]_${top}_antenna.lyrdb]
    if {![file isfile $report]} {
        error "the kit's antenna run wrote no report (see [file join $folder run.log])"
    }
    set items [antenna_items $report]
    if {$status && [llength $items] == 0} {
        error "the kit's antenna run failed without a violation (see [file join $folder run.log])"
    }
    if {!$status && [llength $items] > 0} {
        error "the kit's antenna run passed with items in its report"
    }
    return $items
}

# The same deck with the Ant.b and Ant.e ratios set to 0, so that every gate is reported with its
# ratios, under Ant.b without a diode on its net and under Ant.e with one.
proc antenna_ratios {gds top folder} {
    set kit [antenna_kit]
    file delete -force $folder
    file mkdir $folder
    set text [fileutil::cat [dict get $kit defaults]]
    foreach rule {Ant_b Ant_e} {
        if {[regsub "(\"$rule\"\\s*:\\s*)\[0-9.\]+" $text {\10.0} text] != 1} {
            error "the kit's rule values have no single $rule"
        }
    }
    set values [file join $folder zero_ratios.json]
    set channel [open $values w]
    puts -nonewline $channel $text
    close $channel
    set report [file join $folder ratios.lyrdb]
    if {[catch {exec klayout -b -r [dict get $kit deck] -rd input=$gds -rd topcell=$top -rd report=$report \
            -rd log=[file join $folder klayout.log] -rd threads=1 -rd run_mode=deep \
            -rd drc_json=[dict get $kit rules] -rd drc_json_default=$values >& [file join $folder run.log]} message]} {
        error "the antenna ratio run failed (see [file join $folder run.log])"
    }
    return [antenna_items $report]
}

# EXTRACTED NETLIST
# Transistors of the top cell, each finger and multiple counted, so that the deck's gate count can be
# held against them: a gate that the deck does not see is a gate that it does not check.
proc netlist_gates {path top} {
    if {![file isfile $path]} {
        error "there is no netlist $path"
    }
    set text [regsub -all {\n\+} [fileutil::cat $path] { }]
    set inside 0
    set found 0
    set gates 0
    foreach line [split $text \n] {
        set words [string tolower [string trim $line]]
        if {[string match ".subckt [string tolower $top] *" "$words "]} {
            set inside 1
            set found 1
        } elseif {$inside && [string match .ends* $words]} {
            set inside 0
        } elseif {$inside && [regexp {^[xm]\S*\s} $words]
                && [lsearch -regexp $words {^sg13_(lv|hv)_(nmos|pmos)$}] >= 0} {
            set count 1
            foreach key {m nf} {
                if {[regexp "\\s$key=(\[0-9\]+)(\\s|\$)" $words -> value]} {
                    set count [expr {$count * $value}]
                }
            }
            incr gates $count
        }
    }
    if {!$found} {
        error "the netlist $path has no subcircuit $top"
    }
    return $gates
}

# SUMMARY
# A violation is a shape that the kit reports, a gate or a diode, however many of its rules and
# metal levels it fails. The worst ratios are the cumulative ratios after TopMetal2, for gates
# without a diode on their net (limit Ant.b) and with one (limit Ant.e), and the worst of either
# class as a percentage of its own limit.
proc antenna_summary {violations ratios limits} {
    set over {}
    foreach item $violations {
        lappend over [lindex $item 1]
    }
    set result [dict create violations [llength [lsort -unique $over]] items [llength $violations] \
        gates 0 unprotected 0 limits $limits]
    foreach item $ratios {
        lassign $item category polygon values
        switch -- $category {
            Ant.b_TopMetal2 { set class unprotected }
            Ant.e_TopMetal2 { set class protected }
            default { continue }
        }
        if {![dict exists $values sum_m1_tm2]} {
            error "a gate in $category has no cumulative ratio"
        }
        set ratio [dict get $values sum_m1_tm2]
        set percent [expr {100.0 * $ratio / [dict get $limits $class]}]
        dict incr result gates
        if {$class eq "unprotected"} {
            dict incr result unprotected
        }
        if {![dict exists $result worst_$class] || $ratio > [dict get $result worst_$class]} {
            dict set result worst_$class $ratio
        }
        if {![dict exists $result worst_percent] || $percent > [dict get $result worst_percent]} {
            dict set result worst_percent $percent
        }
    }
    if {[dict get $result gates] == 0} {
        error "the antenna ratio run found no gate"
    }
    return $result
}

proc antenna_report {summary} {
    set lines [list "antenna_violations = [dict get $summary violations]" \
        "antenna_report_items = [dict get $summary items]" \
        "antenna_gates = [dict get $summary gates]" \
        "antenna_unprotected_gates = [dict get $summary unprotected]"]
    foreach class {unprotected protected} {
        if {[dict exists $summary worst_$class]} {
            lappend lines [format "antenna_worst_%s_ratio = %.1f" $class [dict get $summary worst_$class]]
        } else {
            lappend lines "# no $class gate, so no worst $class ratio (limit [dict get $summary limits $class])"
        }
    }
    lappend lines [format "antenna_worst_ratio_percent = %.2f" [dict get $summary worst_percent]]
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set netlist ""
    if {[lindex $argv end-1] eq "--netlist"} {
        set netlist [lindex $argv end]
        set argv [lrange $argv 0 end-2]
    }
    if {[llength $argv] < 1 || [llength $argv] > 3} {
        puts stderr "usage: tclsh tools/luzar_antenna.tcl LAYOUT.gds ?TOP_CELL? ?FOLDER? ?--netlist EXTRACTED.spice?"
        exit 2
    }
    lassign $argv gds top folder
    set gds [file normalize $gds]
    if {$top eq ""} {
        set top [file rootname [file tail $gds]]
    }
    if {$folder eq ""} {
        set folder [expr {[info exists env(SIGNOFF_DIR)] ? [file join $env(SIGNOFF_DIR) antenna] : "build/antenna/$top"}]
    }
    set folder [file normalize $folder]
    if {[catch {
        if {![file isfile $gds]} {
            error "there is no layout $gds"
        }
        set summary [antenna_summary [antenna_check $gds $top [file join $folder check]] \
            [antenna_ratios $gds $top [file join $folder ratios]] [antenna_limits]]
        if {$netlist ne ""} {
            set transistors [netlist_gates $netlist $top]
            if {$transistors != [dict get $summary gates]} {
                error "the deck found [dict get $summary gates] gates where the extracted netlist has $transistors transistors"
            }
        }
    } message]} {
        puts stderr "luzar_antenna: $message"
        exit 1
    }
    puts [antenna_report $summary]
    if {$netlist ne ""} {
        puts "antenna_netlist_transistors = $transistors"
    }
}
