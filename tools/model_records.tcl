set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tester luzar_model.tcl]

namespace eval luzar {
    variable records_root [file dirname $here]
    variable record_corners {tt slow fast}
    variable record_taps {0 7}
    variable delay_overdrives_mv {1 2 5 10 20 50 100}
    variable dies 10000
    variable die_seed 20251
    variable coarse_ns 100.0     ;# model step of the trim records
    variable check_dies 40       ;# dies run at both steps
    variable offset_samples 30
}

# SMALL HELPERS
proc luzar::worst {values} {
    if {[llength $values] == 0} {
        error "no values to pick a worst from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Counts in bins of the given width from low to high, as a list of bin
# start and count. A value on an edge goes to the bin above it.
proc luzar::histogram {values width low high} {
    set bins [expr {int(round(($high - $low) / $width))}]
    set counts [lrepeat $bins 0]
    foreach value $values {
        set bin [expr {int(floor(($value - $low) / $width + 1e-9))}]
        if {$bin < 0 || $bin >= $bins} {
            error "value $value is outside the histogram from $low to $high"
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set result {}
    for {set k 0} {$k < $bins} {incr k} {
        lappend result [format %.1f [expr {$low + $k * $width}]] [lindex $counts $k]
    }
    return $result
}

# Parameters of one tap from what the model bench printed (tapN_name = value).
proc luzar::bench_parameters {text tap} {
    set parameters [dict create]
    dict for {name values} [luzar::figures $text] {
        if {[regexp "^tap${tap}_(\[a-z0-9_\]+)\$" $name -> key]} {
            if {[llength $values] != 1} {
                error "$name was printed [llength $values] times"
            }
            dict set parameters $key [lindex $values 0]
        }
    }
    if {[dict size $parameters] == 0} {
        error "no parameters of tap $tap in the model bench's print"
    }
    return $parameters
}

# Offsets of the dies, normal about the mean, from Tcl's seeded generator.
proc luzar::die_offsets {count mean sigma seed} {
    expr {srand($seed)}
    set offsets {}
    while {[llength $offsets] < $count} {
        set u [expr {1.0 - rand()}]
        set v [expr {rand()}]
        set radius [expr {sqrt(-2.0 * log($u))}]
        lappend offsets [expr {$mean + $sigma * $radius * cos(2.0 * acos(-1) * $v)}]
        if {[llength $offsets] < $count} {
            lappend offsets [expr {$mean + $sigma * $radius * sin(2.0 * acos(-1) * $v)}]
        }
    }
    return $offsets
}

# RUNS
proc luzar::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc luzar::run_signoff {arguments} {
    variable records_root
    set here [pwd]
    cd $records_root
    set status [catch {exec signoff sim -j 1 signoff/luzar.toml {*}$arguments 2>@1} output]
    cd $here
    if {$status} {
        error "signoff sim $arguments failed: $output"
    }
    return $output
}

# The model bench at one corner, and its print.
proc luzar::corner_print {corner} {
    variable records_root
    set output [luzar::run_signoff [list model --corner $corner]]
    if {![regexp {row model_delay, met} $output]} {
        error "model bench at $corner did not meet model_delay: $output"
    }
    set log [file join $records_root build signoff luzar.sim.model spec model $corner command.log]
    return [luzar::read_text $log]
}

# Mismatch spread of the offset at code 0, from the offset bench's samples.
proc luzar::offset_sigma {} {
    variable records_root
    variable offset_samples
    luzar::run_signoff [list offset --corner tt --samples $offset_samples]
    set values {}
    set logs [glob -nocomplain [file join $records_root build signoff luzar.sim.offset spec offset tt_sample_* run.log]]
    foreach log $logs {
        lappend values [luzar::figure [luzar::figures [luzar::read_text $log]] vos_mv]
    }
    if {[llength $values] != $offset_samples} {
        error "the offset bench gave [llength $values] samples, not $offset_samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ([llength $values] - 1))}]]
}

proc luzar::model_plusargs {parameters skip} {
    set arguments {}
    dict for {name value} $parameters {
        if {$name ni $skip} {
            lappend arguments +$name=[format %.8g $value]
        }
    }
    return $arguments
}

# TRIM RECORD
proc luzar::compile_dies {dir count} {
    variable records_root
    set compiled [file join $dir dies_$count.vvp]
    exec iverilog -g2012 -Wall -P luzar_trim_dies_tb.DIES=$count -s luzar_trim_dies_tb -o $compiled \
        [file join $records_root model luzar_comp.sv] \
        [file join $records_root model luzar_trim_dies_tb.sv] \
        [file join $records_root rtl luzar_trim.sv] 2>@1
    return $compiled
}

# Codes found by the pass for the given offsets (V).
proc luzar::pass_codes {compiled dir parameters offsets step_ns} {
    set file [file join $dir offsets.txt]
    luzar::write_text $file [join $offsets \n]\n
    set text [exec vvp -n $compiled {*}[luzar::model_plusargs $parameters {offset vtap}] \
        +vtap=[dict get $parameters vtap] +dt_ns=$step_ns +offsets=$file]
    if {[regexp -line {^error.*$} $text line]} {
        error "dies: $line"
    }
    set codes {}
    foreach {- die code} [regexp -all -inline -line {^die (\d+) code (-?\d+)$} $text] {
        lappend codes $code
    }
    if {[llength $codes] != [llength $offsets]} {
        error "dies: [llength $codes] codes for [llength $offsets] dies"
    }
    return $codes
}

proc luzar::best_model_code {offset step} {
    set best 0
    for {set code -31} {$code <= 31} {incr code} {
        if {abs($offset + $code * $step) < abs($offset + $best * $step) - 1e-15} {
            set best $code
        }
    }
    return $best
}

proc luzar::record_trim {} {
    variable records_root
    variable record_corners
    variable dies
    variable die_seed
    variable coarse_ns
    variable check_dies
    set dir [file join $records_root build records]
    file mkdir $dir
    lassign [luzar::offset_sigma] spread_mean sigma_mv
    set sigma [expr {$sigma_mv * 1e-3}]
    set checks [luzar::compile_dies $dir $check_dies]
    set compiled [luzar::compile_dies $dir $dies]

    set summary {}
    foreach corner $record_corners {
        set parameters [luzar::bench_parameters [luzar::corner_print $corner] 0]
        set step [dict get $parameters step]
        set offsets [luzar::die_offsets $dies [dict get $parameters offset] $sigma $die_seed]

        # The coarse step must give the codes of the 1 ns step on the first dies.
        set first [lrange $offsets 0 [expr {$check_dies - 1}]]
        set fine [luzar::pass_codes $checks $dir $parameters $first 1.0]
        set coarse [luzar::pass_codes $checks $dir $parameters $first $coarse_ns]
        set differ 0
        foreach a $fine b $coarse {
            if {$a != $b} {
                incr differ
            }
        }

        set codes [luzar::pass_codes $compiled $dir $parameters $offsets $coarse_ns]
        set lines [list "# die offset_mv code best_code residual_mv"]
        set residuals {}
        set code_misses 0
        set limit_misses 0
        set die 0
        foreach offset $offsets code $codes {
            set residual [expr {1e3 * ($offset + $code * $step)}]
            set best [luzar::best_model_code $offset $step]
            if {abs($code - $best) > 1} {
                incr code_misses
            }
            if {abs($residual) > 2.0} {
                incr limit_misses
            }
            lappend residuals $residual
            lappend lines [format "%d %.4f %d %d %.4f" $die [expr {1e3 * $offset}] $code $best $residual]
            incr die
        }
        luzar::write_text [file join $dir trim_$corner.txt] [join $lines \n]\n

        set worst [luzar::worst $residuals]
        set span [expr {ceil(abs($worst) * 10.0 + 1.0) / 10.0}]
        set histogram [list "# bin_mv count"]
        foreach {bin count} [luzar::histogram $residuals 0.1 -$span $span] {
            lappend histogram "$bin $count"
        }
        luzar::write_text [file join $dir trim_histogram_$corner.txt] [join $histogram \n]\n
        lappend summary [list $corner [expr {1e3 * [dict get $parameters offset]}] [expr {1e3 * $step}] \
            $worst $code_misses $limit_misses $differ]
        puts [format "%s: worst %.4f mV, %d codes more than 1 LSB from the best, %d dies past 2 mV, %d of %d check dies differ" \
            $corner $worst $code_misses $limit_misses $differ $check_dies]
    }
    set lines [list [format "# corner systematic_offset_mv step_mv worst_residual_mv code_misses limit_misses coarse_differs (sigma %.4f mV from %d tt samples)" $sigma_mv $luzar::offset_samples]]
    foreach entry $summary {
        lappend lines [format "%s %.4f %.4f %.4f %d %d %d" {*}$entry]
    }
    luzar::write_text [file join $dir trim_summary.txt] [join $lines \n]\n
}

# DELAY RECORD
# The knees and M4's capacitance below saturation at each overdrive come from
# n2 held there and at the overdrive below it, as the model bench takes them
# at 10 mV.
proc luzar::record_delay {} {
    variable records_root
    variable record_corners
    variable record_taps
    variable delay_overdrives_mv
    set dir [file join $records_root build records]
    file mkdir $dir
    set compiled [luzar::compile_model $dir]
    set lines [list "# corner tap overdrive_mv rise_ns fall_ns"]
    foreach corner $record_corners {
        set text [luzar::corner_print $corner]
        foreach tap $record_taps {
            set parameters [luzar::bench_parameters $text $tap]
            set tap_volts [dict get $parameters vtap]
            foreach millivolts $delay_overdrives_mv {
                set tuned [dict merge $parameters \
                    [luzar::knee_parameters $parameters $parameters $tap_volts $millivolts]]
                set model [dict filter $tuned script {name value} {
                    expr {![string match n2_*mv $name] && ![string match cn1_* $name] && $name ne "vtap"}
                }]
                lassign [luzar::model_delays $compiled $model $tap_volts [expr {$millivolts * 1e-3}]] rise fall
                lappend lines [format "%s %d %g %.2f %.2f" $corner $tap $millivolts $rise $fall]
                puts [lindex $lines end]
            }
        }
    }
    luzar::write_text [file join $dir delay_overdrive.txt] [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || [lindex $argv 0] ni {trim delay}} {
        puts stderr "usage: tclsh tools/model_records.tcl trim|delay"
        exit 1
    }
    if {[catch {luzar::record_[lindex $argv 0]} message]} {
        puts stderr "model_records: $message"
        exit 1
    }
}
