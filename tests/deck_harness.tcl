namespace eval deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]

    # CORNER AND STAND-IN DEFAULTS
    variable defaults {
        vdd 1.2 vref 0.6 ibias 1e-06
        stub_vos 0 stub_vos_slope 0 stub_vos_shift 0 stub_step_plus 0.5m stub_step_minus 0.5m
        stub_gain 2000 stub_gain_slope 0 stub_polarity 1 stub_tap_error 0
        stub_delay_short 40n stub_delay_long 150n stub_rise_long 1
        stub_idd_low 4u stub_idd_high 6u stub_idd_trip 3u stub_idd_drift 0
        stub_rladder 300k stub_crowbar 5u stub_out_low 10u
        stub_ripple_below 0 stub_ripple_above 0 stub_hyst_step 0.5m stub_hyst_sign 1
    }
}

# DECK COPY
# The include lines of a bench deck are swapped for the stand-ins, and the parameters
# that sign-off would write go after the title line. Settings may add vcm, any stub_* value,
# and model (the stand-in file for the macro, stub_analog.spice unless given). The core's own
# gain deck gets the stand-ins of stub_core.spice in place of the bias and inverter netlists.
# A leaf's deck names its own with replace, a dict from include path to stand-ins in tests/cases.
proc deck::write {folder source settings} {
    variable root
    variable cases
    variable defaults

    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel

    set model stub_analog.spice
    if {[dict exists $settings model]} {
        set model [dict get $settings model]
        dict unset settings model
    }
    if {[dict exists $settings replace]} {
        set replacements {}
        dict for {path stubs} [dict get $settings replace] {
            lappend replacements $path [lmap stub $stubs {file join $cases $stub}]
        }
        dict unset settings replace
    } elseif {[file tail $source] eq "core_gain.sp"} {
        set replacements [list \
            "../build/xschem/luzar_bias.spice" [list [file join $cases stub_core.spice] \
                [file join $cases stub_inv.spice]] \
            "../build/xschem/luzar_outbuf.spice" {}]
    } else {
        set replacements [list \
            "../netlist/luzar_analog.spice" [list [file join $cases $model] [file join $cases stub_model.spice] \
                [file join $cases stub_inv.spice]] \
            "luzar_controls.spice" [list [file join $cases stub_controls.spice]]]
    }
    if {[string match "*\n.include gain_sweep.spice\n*" [join $lines \n]]} {
        lappend replacements "gain_sweep.spice" [list [file join $root bench gain_sweep.spice]]
    }

    set output [list [lindex $lines 0]]
    dict for {name value} [dict merge $defaults $settings] {
        lappend output ".param $name=$value"
    }
    lappend output ".option method=gear reltol=1e-4" ".temp 27"

    set found {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [dict exists $replacements $path]} {
            foreach stub [dict get $replacements $path] {
                lappend output ".include $stub"
            }
            lappend found $path
        } else {
            lappend output $line
        }
    }
    foreach path [dict keys $replacements] {
        if {$path ni $found} {
            error "[file tail $source] has no line .include $path"
        }
    }

    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $output \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
}

# RUN
# A non-zero exit is left to the log, but ngspice missing or not starting is an error.
proc deck::run {folder bench settings} {
    variable root

    file delete -force $folder
    deck::write $folder [file join $root bench $bench.sp] $settings

    set here [pwd]
    cd $folder
    try {
        exec ngspice -b deck.sp >& run.log
    } trap CHILDSTATUS {} {
    } finally {
        cd $here
    }

    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    return [deck::parse $log]
}

# LOG
# figures: "name = number" lines in order; errors: the deck's own "error:" lines; faults:
# what ngspice reported itself (errors, failed measures) and figures that are not numbers.
proc deck::parse {log} {
    set figures {}
    set errors {}
    set faults {}
    foreach line [split $log \n] {
        set line [string trimright $line]
        if {[regexp {^([A-Za-z_]\w*) = (.*)$} $line -> name value]} {
            if {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                lappend figures $name $value
            } else {
                lappend faults $line
            }
        } elseif {[string match "error:*" $line]} {
            lappend errors $line
        } elseif {[regexp -nocase {^\s*error|failed!|timestep too small} $line]} {
            lappend faults $line
        }
    }
    return [dict create figures $figures errors $errors faults $faults]
}

# CHECKS
# Each check returns "ok", or a line that says what differs, so that a failing test shows it.
proc deck::expect {result expected tolerance} {
    set figures [dict get $result figures]
    if {[llength [dict get $result errors]] || [llength [dict get $result faults]]} {
        return "run reported: [join [concat [dict get $result errors] [dict get $result faults]] {; }]"
    }
    set names {}
    foreach {name value} $figures {
        lappend names $name
    }
    set wanted {}
    foreach {name value} $expected {
        lappend wanted $name
    }
    if {$names ne $wanted} {
        return "printed {$figures}, expected {$expected}"
    }
    foreach {name value} $figures {want} [lmap {name value} $expected {set value}] {
        if {abs($value - $want) > $tolerance} {
            return "printed {$figures}, expected {$expected} within $tolerance"
        }
    }
    return ok
}

# A void run prints an error line that matches the pattern and none of the named figures.
proc deck::voided {result pattern names} {
    set matched 0
    foreach line [dict get $result errors] {
        if {[string match $pattern $line]} {
            set matched 1
        }
    }
    if {!$matched} {
        return "no error line like \"$pattern\" in {[dict get $result errors]}"
    }
    foreach {name value} [dict get $result figures] {
        if {$name in $names} {
            return "printed $name = $value beside the error"
        }
    }
    return void
}

proc deck::count {result wanted} {
    set total 0
    foreach {name value} [dict get $result figures] {
        if {$name eq $wanted} {
            incr total
        }
    }
    return $total
}
