set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tester luzar_tester.tcl]

namespace eval datasheet {
    variable corners {tt slow fast}
    variable taps {0.2 0.4}
    variable decision_clocks 6      ;# OUT is sampled six clocks after a code change
    variable half_step_mv 0.375     ;# half the slow corner's step of 0.750 mV
}

proc datasheet::finite {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

# SIGN-OFF VALUES
# values.csv holds one line for each printed value: row, where, value, unit, netlist.
proc datasheet::read_values {path} {
    set lines [split [string trim [luzar::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: unreadable line '$line'"
        }
        lassign $fields row where value unit netlist
        if {![datasheet::finite $value]} {
            error "$path: value '$value' of row $row is not a number"
        }
        lappend values [dict create row $row where $where value [expr {double($value)}] \
            unit $unit netlist $netlist]
    }
    if {[llength $values] == 0} {
        error "$path holds no values"
    }
    return $values
}

# "slow overdrive_mv=0.375 vcm=0.2" or "tt temp=27 vcm=0.2 sample 3"
proc datasheet::place {where} {
    set words [split [string trim $where]]
    set corner [lindex $words 0]
    if {$corner eq "" || [string match *=* $corner]} {
        error "place '$where' names no corner"
    }
    set place [dict create corner $corner sample ""]
    set rest [lrange $words 1 end]
    while {[llength $rest] > 0} {
        set rest [lassign $rest word]
        if {$word eq "sample"} {
            set rest [lassign $rest sample]
            if {![string is integer -strict $sample]} {
                error "place '$where' has no sample number"
            }
            dict set place sample $sample
        } elseif {[regexp {^([a-z_]+)=([-+0-9.eE]+)$} $word -> key number]
                && [string is double -strict $number]} {
            dict set place $key [expr {double($number)}]
        } else {
            error "place '$where' has an unreadable part '$word'"
        }
    }
    return $place
}

# Values of one row as {place value} pairs; a row that gave nothing fails.
proc datasheet::row_values {values row} {
    set found {}
    foreach entry $values {
        if {[dict get $entry row] eq $row} {
            lappend found [datasheet::place [dict get $entry where]] [dict get $entry value]
        }
    }
    if {[llength $found] == 0} {
        error "row $row has no values"
    }
    return $found
}

proc datasheet::select {pairs args} {
    set kept {}
    foreach {place value} $pairs {
        set match 1
        foreach {key wanted} $args {
            if {![dict exists $place $key]} {
                set match 0
                break
            }
            set have [dict get $place $key]
            if {[string is double -strict $wanted] && [string is double -strict $have]} {
                if {abs($have - $wanted) > 1e-9} {
                    set match 0
                }
            } elseif {$have ne $wanted} {
                set match 0
            }
        }
        if {$match} {
            lappend kept $place $value
        }
    }
    return $kept
}

proc datasheet::numbers {pairs} {
    set result {}
    foreach {place value} $pairs {
        lappend result $value
    }
    return $result
}

# DELAY AGAINST OVERDRIVE
# Lines "overdrive rise fall" at one corner and tap, by rising overdrive.
proc datasheet::delay_table {values corner tap} {
    set rise [datasheet::select [datasheet::row_values $values delay_rise] corner $corner vcm $tap]
    set fall [datasheet::select [datasheet::row_values $values delay_fall] corner $corner vcm $tap]
    set table [dict create]
    foreach {place value} $rise {
        dict set table [dict get $place overdrive_mv] rise $value
    }
    foreach {place value} $fall {
        dict set table [dict get $place overdrive_mv] fall $value
    }
    if {[dict size $table] == 0} {
        error "no delays at $corner, tap $tap V"
    }
    set lines {}
    foreach overdrive [lsort -real [dict keys $table]] {
        foreach edge {rise fall} {
            if {![dict exists $table $overdrive $edge]} {
                error "no $edge delay at $corner, tap $tap V, $overdrive mV"
            }
        }
        lappend lines [list $overdrive [dict get $table $overdrive rise] [dict get $table $overdrive fall]]
    }
    return $lines
}

# Highest CLK during a pass: OUT must have settled within the clocks between a code
# change and its sample, at the longest delay given.
proc datasheet::clock_bound_mhz {delays_ns} {
    variable decision_clocks
    if {[llength $delays_ns] == 0} {
        error "no delays for the clock bound"
    }
    set worst [lindex [lsort -real -decreasing $delays_ns] 0]
    if {$worst <= 0} {
        error "delay $worst ns is not positive"
    }
    return [expr {1e3 * $decision_clocks / $worst}]
}

# HISTOGRAM
# Counts in bins of the given width from low to high, each line "centre count".
proc datasheet::histogram {values low high width} {
    if {$width <= 0 || $high <= $low} {
        error "bins from $low to $high of width $width are empty"
    }
    if {[llength $values] == 0} {
        error "no values to bin"
    }
    set bins [expr {int(round(($high - $low) / $width))}]
    set counts [lrepeat $bins 0]
    foreach value $values {
        set index [expr {int(floor(($value - $low) / $width + 1e-9))}]
        if {$index < 0 || $index >= $bins} {
            error "value $value lies outside $low to $high"
        }
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    set lines {}
    for {set index 0} {$index < $bins} {incr index} {
        lappend lines [list [expr {$low + ($index + 0.5) * $width}] [lindex $counts $index]]
    }
    return $lines
}

# Bin edges on whole widths around every value.
proc datasheet::span {values width} {
    set sorted [lsort -real $values]
    set low [expr {$width * floor([lindex $sorted 0] / $width)}]
    set high [expr {$width * (floor([lindex $sorted end] / $width) + 1)}]
    return [list $low $high]
}

proc datasheet::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics need two values or more, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sorted [lsort -real $values]
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        min [lindex $sorted 0] max [lindex $sorted end]]
}

# OFFSET AGAINST CODE
# Every code from -31 to +31, from the offset log of one search run.
proc datasheet::code_offsets {log} {
    set figures [luzar::check_log [luzar::read_text $log] deck_end]
    set lines {}
    for {set code -31} {$code <= 31} {incr code} {
        lappend lines [list $code [luzar::offset_mv $figures $code]]
    }
    return $lines
}

# Deviation of each code from the straight line through codes -31 and +31, in mean steps.
proc datasheet::end_point_inl {lines} {
    if {[llength $lines] != 63 || [lindex $lines 0 0] != -31 || [lindex $lines end 0] != 31} {
        error "a line through the ends needs every code from -31 to +31"
    }
    set first [lindex $lines 0 1]
    set step [expr {([lindex $lines end 1] - $first) / 62.0}]
    if {$step == 0} {
        error "offset does not move with the code"
    }
    set result {}
    foreach line $lines {
        lassign $line code offset
        lappend result [list $code $offset [expr {($offset - $first) / $step - ($code + 31)}]]
    }
    return $result
}

# SUPPLY SWEEP
# wrdata with one scale and vector names: a header line, then numbers only.
proc datasheet::sweep_columns {path names} {
    set lines [split [string trim [luzar::read_text $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path has no column $name"
        }
        lappend columns $index
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path: unreadable line '$line'"
        }
        foreach field $fields {
            if {![datasheet::finite $field]} {
                error "$path: unreadable line '$line'"
            }
        }
        set row {}
        foreach index $columns {
            lappend row [lindex $fields $index]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path holds no sweep"
    }
    return $rows
}

# OUTPUT
proc datasheet::write_lines {path header lines} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach line $lines {
        puts $channel [join $line " "]
    }
    close $channel
}

proc datasheet::histogram_file {path values_by_corner width} {
    variable corners
    set all {}
    foreach corner $corners {
        lappend all {*}[dict get $values_by_corner $corner]
    }
    lassign [datasheet::span $all $width] low high
    set columns {}
    foreach corner $corners {
        lappend columns [datasheet::histogram [dict get $values_by_corner $corner] $low $high $width]
    }
    set lines {}
    foreach first [lindex $columns 0] second [lindex $columns 1] third [lindex $columns 2] {
        lappend lines [list [format %.4f [lindex $first 0]] \
            [lindex $first 1] [lindex $second 1] [lindex $third 1]]
    }
    datasheet::write_lines $path "offset_mv $corners" $lines
}

# TRIM PASS AT OTHER CLOCKS
# Lines "clock worst_code_error offset_min offset_max samples", one for each clock.
proc datasheet::clock_table {values} {
    set errors [datasheet::row_values $values clock_code_error]
    set offsets [datasheet::row_values $values clock_offset]
    set clocks {}
    foreach {place value} $errors {
        if {![dict exists $place clock_mhz]} {
            error "a clock run has no clock_mhz"
        }
        lappend clocks [dict get $place clock_mhz]
    }
    set lines {}
    foreach clock [lsort -real -unique $clocks] {
        set codes [datasheet::numbers [datasheet::select $errors clock_mhz $clock]]
        set residuals [datasheet::numbers [datasheet::select $offsets clock_mhz $clock]]
        if {[llength $codes] != [llength $residuals]} {
            error "at $clock MHz, [llength $codes] code errors against [llength $residuals] offsets"
        }
        set worst 0
        foreach code $codes {
            if {abs($code) > abs($worst)} {
                set worst $code
            }
        }
        set sorted [lsort -real $residuals]
        lappend lines [list $clock [expr {int($worst)}] [lindex $sorted 0] [lindex $sorted end] [llength $codes]]
    }
    return $lines
}

proc datasheet::collect {runs output {clock_runs ""}} {
    variable corners
    variable taps
    variable half_step_mv
    file mkdir $output
    set values [datasheet::read_values [file join $runs values.csv]]
    set summary {}
    if {$clock_runs eq ""} {
        set clock_values $values
    } else {
        set clock_values [datasheet::read_values [file join $clock_runs values.csv]]
    }
    foreach line [datasheet::clock_table $clock_values] {
        lassign $line clock worst low high count
        lappend summary [format "clock_pass %s MHz samples %d worst_code_error %d offset_min %.4f offset_max %.4f" \
            $clock $count $worst $low $high]
    }

    # DELAY
    set half_step {}
    foreach corner $corners {
        foreach tap $taps {
            set table [datasheet::delay_table $values $corner $tap]
            datasheet::write_lines [file join $output delay_${corner}_$tap.dat] \
                "overdrive_mv rise_ns fall_ns" $table
            foreach line $table {
                lassign $line overdrive rise fall
                if {abs($overdrive - 10) < 1e-9} {
                    lappend summary [format "delay_10mv %s %s rise %.1f fall %.1f" $corner $tap $rise $fall]
                }
                if {abs($overdrive - $half_step_mv) < 1e-9} {
                    lappend summary [format "delay_half_step %s %s rise %.1f fall %.1f" \
                        $corner $tap $rise $fall]
                    if {$corner eq "slow"} {
                        lappend half_step $rise $fall
                    }
                }
            }
        }
    }
    if {[llength $half_step] != 2 * [llength $taps]} {
        error "the slow corner lacks delays at $half_step_mv mV"
    }
    lappend summary [format "clock_bound_mhz %.2f worst_ns %.1f" [datasheet::clock_bound_mhz $half_step] \
        [lindex [lsort -real -decreasing $half_step] 0]]
    foreach tap $taps {
        set offsets [datasheet::numbers [datasheet::select \
            [datasheet::row_values $values delay_trip_offset] corner slow vcm $tap]]
        lappend summary [format "trip_offset_slow %s %.4f" $tap [lindex $offsets 0]]
    }

    # OFFSET BEFORE AND AFTER TRIM
    set before [dict create]
    set after [dict create]
    foreach corner $corners {
        dict set before $corner [datasheet::numbers [datasheet::select \
            [datasheet::row_values $values offset_code0] corner $corner]]
        dict set after $corner [datasheet::numbers [datasheet::select \
            [datasheet::row_values $values trim_offset] corner $corner]]
        foreach {name set} [list offset_code0 [dict get $before $corner] trim_offset [dict get $after $corner]] {
            set stats [datasheet::statistics $set]
            lappend summary [format "%s %s count %d mean %.4f sigma %.4f min %.4f max %.4f" $name $corner \
                [dict get $stats count] [dict get $stats mean] [dict get $stats sigma] \
                [dict get $stats min] [dict get $stats max]]
        }
    }
    datasheet::histogram_file [file join $output offset_before.dat] $before 0.25
    datasheet::histogram_file [file join $output offset_after.dat] $after 0.1

    # OFFSET AGAINST CODE
    foreach corner $corners {
        set lines [datasheet::code_offsets [file join $runs search ${corner}_temp_27 search_offset.log]]
        set table [datasheet::end_point_inl $lines]
        datasheet::write_lines [file join $output offset_code_$corner.dat] "code offset_mv inl_steps" $table
        set deviations [lmap line $table {lindex $line 2}]
        lappend summary [format "code_inl %s min %.3f max %.3f" $corner \
            [tcl::mathfunc::min {*}$deviations] [tcl::mathfunc::max {*}$deviations]]
        set zero [lindex $lines 31 1]
        lappend summary [format "code_range %s minus %.3f plus %.3f step %.4f" $corner \
            [expr {[lindex $lines 0 1] - $zero}] [expr {[lindex $lines end 1] - $zero}] \
            [expr {([lindex $lines end 1] - [lindex $lines 0 1]) / 62.0}]]
    }

    # SUPPLY AGAINST VIN
    set sweep [datasheet::sweep_columns [file join $runs supply_sweep tt supply_sweep.txt] \
        {offset_mv idd_ua load_ua}]
    datasheet::write_lines [file join $output supply_sweep.dat] "offset_mv idd_ua load_ua" $sweep
    foreach name {sweep_low sweep_high sweep_peak} {
        lappend summary [format "%s tt %.3f" $name [lindex [datasheet::numbers \
            [datasheet::row_values $values $name]] 0]]
    }

    # OFFSET OVER TEMPERATURE
    # One block for each sample, with a blank line between, for gnuplot's lines.
    foreach corner $corners {
        set samples [dict create]
        foreach {row temperature} {drift_cold 0 drift_trim 27 drift_hot 85} {
            foreach {place value} [datasheet::select [datasheet::row_values $values $row] corner $corner] {
                dict set samples [dict get $place sample] $temperature $value
            }
        }
        set lines {}
        set shifts {}
        foreach sample [lsort -integer [dict keys $samples]] {
            foreach temperature {0 27 85} {
                if {![dict exists $samples $sample $temperature]} {
                    error "sample $sample at $corner has no offset at $temperature C"
                }
                lappend lines [list $temperature [dict get $samples $sample $temperature]]
            }
            lappend lines {}
            foreach temperature {0 85} {
                lappend shifts [expr {[dict get $samples $sample $temperature] - [dict get $samples $sample 27]}]
            }
        }
        datasheet::write_lines [file join $output drift_$corner.dat] "temp_c offset_mv" $lines
        set stats [datasheet::statistics $shifts]
        lappend summary [format "drift %s samples %d shift_min %.4f shift_max %.4f" $corner \
            [dict size $samples] [dict get $stats min] [dict get $stats max]]
        set all {}
        foreach line $lines {
            if {[llength $line] == 2} {
                lappend all [lindex $line 1]
            }
        }
        set stats [datasheet::statistics $all]
        lappend summary [format "drift_offset %s min %.4f max %.4f" $corner \
            [dict get $stats min] [dict get $stats max]]
    }

    set channel [open [file join $output summary.txt] w]
    puts $channel [join $summary \n]
    close $channel
    puts [join $summary \n]
}

# LADDER TAPS OVER MISMATCH
# Lines "tap_error CORNER TAP count N mean M three_sigma S" in mV, from the rows tapK_error.
proc datasheet::tap_spread {values corners} {
    set lines {}
    foreach corner $corners {
        foreach tap {0 1 2 3 4 5 6 7} {
            set stats [datasheet::statistics [datasheet::numbers \
                [datasheet::select [datasheet::row_values $values tap${tap}_error] corner $corner]]]
            lappend lines [format "tap_error %s %d count %d mean %.4f three_sigma %.4f" $corner $tap \
                [dict get $stats count] [dict get $stats mean] [expr {3 * [dict get $stats sigma]}]]
        }
    }
    return $lines
}

proc datasheet::ladder {runs output} {
    file mkdir $output
    set lines [datasheet::tap_spread [datasheet::read_values [file join $runs values.csv]] {tt slow}]
    set channel [open [file join $output ladder_summary.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

# HYSTERESIS AGAINST TEMPERATURE
# Lines "temperature width1 width2 width3" in mV for one corner, by rising temperature.
proc datasheet::hysteresis_table {values corner} {
    set table [dict create]
    foreach setting {1 2 3} {
        foreach {place value} [datasheet::select [datasheet::row_values $values hyst_width_$setting] \
                corner $corner vcm 0.2] {
            if {![dict exists $place temp]} {
                error "hyst_width_$setting at $corner has a value without a temperature"
            }
            set temperature [format %g [dict get $place temp]]
            if {[dict exists $table $temperature $setting]} {
                error "hyst_width_$setting at $corner has two values at $temperature C"
            }
            dict set table $temperature $setting $value
        }
    }
    if {[dict size $table] == 0} {
        error "no hysteresis widths at $corner"
    }
    set lines {}
    foreach temperature [lsort -real [dict keys $table]] {
        set widths [dict get $table $temperature]
        foreach setting {1 2 3} {
            if {![dict exists $widths $setting]} {
                error "no width at HYST $setting, $corner, $temperature C"
            }
        }
        lappend lines [format "%s %.4f %.4f %.4f" $temperature \
            [dict get $widths 1] [dict get $widths 2] [dict get $widths 3]]
    }
    return $lines
}

# Lines "idd CORNER HYST low L high H" in uA at 27 C.
proc datasheet::hysteresis_supply {values corner} {
    set lines {}
    foreach setting {1 2 3} {
        set found {}
        foreach state {low high} {
            set pairs [datasheet::select [datasheet::row_values $values hyst_idd_${setting}_$state] \
                corner $corner vcm 0.2 temp 27]
            if {[llength $pairs] != 2} {
                error "hyst_idd_${setting}_$state at $corner, 27 C has [expr {[llength $pairs] / 2}] values"
            }
            lappend found [lindex $pairs 1]
        }
        lappend lines [format "idd %s %d low %.3f high %.3f" $corner $setting {*}$found]
    }
    return $lines
}

proc datasheet::hysteresis {runs output} {
    variable corners
    file mkdir $output
    set values [datasheet::read_values [file join $runs values.csv]]
    set summary {}
    foreach corner $corners {
        set lines [datasheet::hysteresis_table $values $corner]
        datasheet::write_lines [file join $output hysteresis_$corner.dat] \
            "temperature_c width_hyst1_mv width_hyst2_mv width_hyst3_mv" $lines
        foreach line $lines {
            lappend summary "width $corner $line"
        }
        lappend summary {*}[datasheet::hysteresis_supply $values $corner]
    }
    set channel [open [file join $output hysteresis_summary.txt] w]
    puts $channel [join $summary \n]
    close $channel
    puts [join $summary \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "hysteresis"} {
        if {[llength $argv] != 3 || [catch {datasheet::hysteresis {*}[lrange $argv 1 end]} message]} {
            puts stderr "datasheet: [expr {[info exists message] ? $message : "usage: tclsh tools/datasheet_data.tcl hysteresis RUNS OUTPUT"}]"
            exit 1
        }
        exit 0
    }
    if {[lindex $argv 0] eq "ladder"} {
        if {[llength $argv] != 3 || [catch {datasheet::ladder {*}[lrange $argv 1 end]} message]} {
            puts stderr "datasheet: [expr {[info exists message] ? $message : "usage: tclsh tools/datasheet_data.tcl ladder RUNS OUTPUT"}]"
            exit 1
        }
        exit 0
    }
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh tools/datasheet_data.tcl RUNS OUTPUT ?CLOCK_RUNS?"
        exit 1
    }
    if {[catch {datasheet::collect {*}$argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
