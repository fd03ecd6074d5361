set here [file dirname [file normalize [info script]]]
source [file join $here luzar_log.tcl]
source [file join $here luzar_decks.tcl]
set luzar::root [file dirname $here]

# SETUP
proc luzar::setting {name} {
    set key SIGNOFF_$name
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "$key is not set"
    }
    return $::env($key)
}

proc luzar::setup {tap} {
    set setup [dict create \
        root $luzar::root \
        dir [luzar::setting DIR] \
        header [luzar::setting HEADER] \
        netlist [luzar::setting NETLIST] \
        vdd [luzar::setting VDD] \
        vref [luzar::setting VREF]]
    foreach name {vdd vref} {
        if {![string is double -strict [dict get $setup $name]]} {
            error "SIGNOFF_[string toupper $name] is not a number"
        }
    }
    if {$tap eq "vcm"} {
        set tap [luzar::tap_of_vcm [luzar::setting VCM]]
    }
    dict set setup tap $tap
    return $setup
}

# The compiled logic is linked beside the decks and named relatively,
# because ngspice lowers the case of a path in sim_args.
proc luzar::link_logic {setup} {
    set root [dict get $setup root]
    set compiled [file join $root build rtl luzar_trim.vvp]
    if {![file exists $compiled]} {
        error "$compiled is missing (make rtl)"
    }
    foreach source {rtl/luzar_trim.sv rtl/luzar_cosim.sv} {
        if {[file mtime [file join $root $source]] > [file mtime $compiled]} {
            error "$compiled is older than $source (make rtl)"
        }
    }
    set link [file join [dict get $setup dir] luzar_trim.vvp]
    file delete $link
    file link -symbolic $link $compiled
}

# RUNS
proc luzar::simulate {setup name text} {
    set dir [dict get $setup dir]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set started [clock milliseconds]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "%s_seconds = %.1f" $name $seconds]

    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    if {[catch {luzar::check_log $text deck_end} result]} {
        error "$name: $result"
    }
    return $result
}

# Code, sign decision and matching lines of a pass, from the pin voltages.
proc luzar::pass_result {figures vdd} {
    if {[luzar::level [luzar::figure $figures done_v] $vdd] != 1} {
        error "DONE is not high after the pass"
    }
    set bits {}
    foreach k {0 1 2 3 4 5} {
        lappend bits [luzar::level [luzar::figure $figures trim${k}_v] $vdd]
    }
    return [dict create \
        code [luzar::signed_code $bits] \
        sign [luzar::level [luzar::figure $figures sign_v] $vdd] \
        vbp [luzar::figure $figures vbp_v] \
        tap [luzar::figure $figures tap_v]]
}

# Offset in mV at one code, referred to the tap line at the trip point.
proc luzar::offset_mv {figures code} {
    set name [luzar::node_name $code]
    set trip [luzar::figure $figures trip_$name]
    set tap [luzar::figure $figures tap_$name]
    return [expr {1000.0 * ($trip - $tap)}]
}

# Both runs must see the same mismatch sample. The bias and tap lines with
# VIN below the tap must agree, and the pass's sign decision must match the
# sign of the offset at code 0. Below 1 mV the sign decision is left out,
# because a comparator held at its trip point may decide either way.
proc luzar::check_sample {pass figures {with_sign 1}} {
    foreach line {vbp tap} {
        set before [dict get $pass $line]
        set after [luzar::figure $figures ${line}_ref]
        if {abs($before - $after) > 10e-6} {
            error [format "pass and offset runs disagree: %s at %.6f V and %.6f V" \
                $line $before $after]
        }
    }
    set offset [luzar::offset_mv $figures 0]
    if {!$with_sign || abs($offset) < 1.0} {
        return
    }
    set expected [expr {$offset < 0 ? 1 : 0}]
    if {[dict get $pass sign] != $expected} {
        error [format "pass and offset runs disagree: sign decision %d with %.3f mV at code 0" \
            [dict get $pass sign] $offset]
    }
}

# BENCHES
# One pass, then the offset at the code found and at code 0 on the same
# sample. Returns the code and the figures of the offset run.
proc luzar::pass_and_offset {setup name} {
    set pass [luzar::pass_result \
        [luzar::simulate $setup ${name}_pass [luzar::pass_deck $setup "* luzar trim pass"]] \
        [dict get $setup vdd]]
    set code [dict get $pass code]

    set guesses [list $code wide]
    if {$code != 0} {
        lappend guesses 0 wide
    }
    set figures [luzar::simulate $setup ${name}_offset \
        [luzar::offset_deck $setup "* luzar offset at the trimmed code" $guesses]]
    luzar::check_sample $pass $figures
    return [list $code $figures]
}

proc luzar::bench_trim {} {
    set setup [luzar::setup vcm]
    luzar::link_logic $setup

    lassign [luzar::pass_and_offset $setup trim] code figures
    set offset [luzar::offset_mv $figures $code]
    set untrimmed [luzar::offset_mv $figures 0]

    puts "tap = [dict get $setup tap]"
    puts "code = $code"
    puts [format "vos_code0_mv = %.4f" $untrimmed]
    puts [format "vos_mv = %.4f" $offset]
}

# Trip points at HYST 3 in mV, each against the tap line at its own crossing, with
# their width and centre. A falling trip point that is not below the rising one
# means units that do not hold the decision.
proc luzar::band_figures {figures} {
    set rising [expr {1000.0 * ([luzar::figure $figures rising] - [luzar::figure $figures tap_rising])}]
    set falling [expr {1000.0 * ([luzar::figure $figures falling] - [luzar::figure $figures tap_falling])}]
    if {$falling >= $rising} {
        error [format "falling trip point at %.3f mV is not below the rising one at %.3f mV" \
            $falling $rising]
    }
    return [dict create rising_mv $rising falling_mv $falling \
        width_mv [expr {$rising - $falling}] centre_mv [expr {($rising + $falling) / 2.0}]]
}

# A pass with HYST 3 at the pins, which the logic must hold off until DONE, then
# both trip points at HYST 3 at the code found, on the same sample.
proc luzar::bench_centre {} {
    set setup [luzar::setup vcm]
    luzar::link_logic $setup

    set pass [luzar::pass_result [luzar::simulate $setup centre_pass \
        [luzar::pass_deck $setup "* luzar trim pass with HYST 3 at the pins" 3]] [dict get $setup vdd]]
    set code [dict get $pass code]
    set figures [luzar::simulate $setup centre_band \
        [luzar::band_deck $setup "* luzar trip points at HYST 3 at the trimmed code" $code]]
    luzar::check_sample $pass $figures
    set band [luzar::band_figures $figures]

    puts "tap = [dict get $setup tap]"
    puts "code = $code"
    puts [format "vos_code0_mv = %.4f" [luzar::offset_mv $figures 0]]
    foreach name {rising_mv falling_mv width_mv centre_mv} {
        puts [format "%s = %.4f" $name [dict get $band $name]]
    }
}

# The ends first, then outwards from code 0, each code guessed from its
# neighbour and the mean step.
proc luzar::search_guesses {} {
    set guesses {0 wide 31 wide -31 wide}
    set step {(($trip_p31 - $trip_m31) / 62)}
    for {set code 1} {$code <= 30} {incr code} {
        lappend guesses $code "\$trip_[luzar::node_name [expr {$code - 1}]] + $step"
        lappend guesses [expr {-$code}] "\$trip_[luzar::node_name [expr {1 - $code}]] - $step"
    }
    return $guesses
}

proc luzar::bench_search {} {
    set setup [luzar::setup 0]
    luzar::link_logic $setup
    set vdd [dict get $setup vdd]

    set pass [luzar::pass_result \
        [luzar::simulate $setup search_pass [luzar::pass_deck $setup "* luzar trim pass at tap 0"]] $vdd]

    set figures [luzar::simulate $setup search_offset \
        [luzar::offset_deck $setup "* luzar offset at every code" [luzar::search_guesses]]]

    set offsets [dict create]
    for {set code -31} {$code <= 31} {incr code} {
        dict set offsets $code [luzar::offset_mv $figures $code]
    }
    luzar::check_sample $pass $figures
    set best [luzar::best_code $offsets]
    set found [dict get $pass code]

    puts "pass_code = $found"
    puts "best_code = $best"
    puts [format "vos_code0_mv = %.4f" [dict get $offsets 0]]
    puts [format "vos_pass_mv = %.4f" [dict get $offsets $found]]
    puts [format "vos_best_mv = %.4f" [dict get $offsets $best]]
    puts [format "step_mv = %.4f" [expr {([dict get $offsets 31] - [dict get $offsets -31]) / 62.0}]]
    puts "code_error_lsb = [expr {$found - $best}]"
}

# The pass runs at the corner's own temperature (27 C in the datasheet run), and the offset
# at the code it found is then measured at each temperature below on the same sample.
# A later .temp line overrides the header's, so it is placed at the end of the deck.
proc luzar::at_temperature {text temperature} {
    set end [string last "\n.control\n" $text]
    if {$end < 0} {
        error "deck has no control block"
    }
    return [string replace $text $end $end "\n.temp $temperature\n"]
}

proc luzar::bench_drift {} {
    set setup [luzar::setup vcm]
    luzar::link_logic $setup

    lassign [luzar::pass_and_offset $setup drift] code figures
    set trim_temperature [luzar::setting TEMP]
    puts "tap = [dict get $setup tap]"
    puts "code = $code"
    puts [format "vos_code0_mv = %.4f" [luzar::offset_mv $figures 0]]
    puts [format "vos_trim_mv = %.4f" [luzar::offset_mv $figures $code]]

    foreach temperature {0 85} {
        set deck [luzar::offset_deck $setup "* luzar offset at the trimmed code, $temperature C" \
            [list $code wide]]
        set figures [luzar::simulate $setup drift_offset_$temperature \
            [luzar::at_temperature $deck $temperature]]
        puts [format "vos_%dc_mv = %.4f" $temperature [luzar::offset_mv $figures $code]]
    }
    puts "trim_temp = $trim_temperature"
}

# The search bench with the trim clock at SIGNOFF_CLOCK_MHZ. START is moved to the first
# clock edge after 3.5 us, because the reset is released at 2 us whatever the clock. The
# sign decision is not held to the offset here, since a stale sign is what a fast clock gives.
proc luzar::bench_clock {} {
    set clock [luzar::setting CLOCK_MHZ]
    if {![string is double -strict $clock] || $clock <= 0} {
        error "SIGNOFF_CLOCK_MHZ is not a positive number"
    }
    set period [expr {1.0 / $clock}]
    set half [expr {$period / 2.0}]
    set luzar::period_us $period
    set luzar::start_us [expr {$half + ceil((3.5 - $half) / $period - 1e-9) * $period}]

    set setup [luzar::setup 0]
    luzar::link_logic $setup
    set pass [luzar::pass_result [luzar::simulate $setup clock_pass \
        [luzar::pass_deck $setup "* luzar trim pass at tap 0, $clock MHz"]] [dict get $setup vdd]]
    set figures [luzar::simulate $setup clock_offset \
        [luzar::offset_deck $setup "* luzar offset at every code" [luzar::search_guesses]]]
    luzar::check_sample $pass $figures 0

    set offsets [dict create]
    for {set code -31} {$code <= 31} {incr code} {
        dict set offsets $code [luzar::offset_mv $figures $code]
    }
    set best [luzar::best_code $offsets]
    set found [dict get $pass code]
    puts "clock_mhz = $clock"
    puts "sign = [dict get $pass sign]"
    puts "pass_code = $found"
    puts "best_code = $best"
    puts [format "vos_code0_mv = %.4f" [dict get $offsets 0]]
    puts [format "vos_pass_mv = %.4f" [dict get $offsets $found]]
    puts "code_error_lsb = [expr {$found - $best}]"
}

# Wrong levels at the strobes, and extra or missing OUT edges in each window.
# A window with an edge count must show exactly that many edges, and any other
# may show one only where its level differs from the window before.
proc luzar::function_errors {wave windows vdd} {
    set wrong 0
    set extra 0
    set missing 0
    set previous 0
    foreach window $windows {
        set from [dict get $window from]
        set to [dict get $window to]
        set expected [dict get $window expected]
        set name "[dict get $window kind] [dict get $window millivolts] mV"
        set strobe [luzar::value_at $wave [expr {($to - 0.2) * 1e-6}]]
        set level [expr {$strobe > 0.5 * $vdd}]
        if {$level != $expected} {
            incr wrong
            puts [format "wrong decision: %s strobed at %.3f V" $name $strobe]
        }
        set edges [luzar::edges $wave $vdd [expr {$from * 1e-6}] [expr {$to * 1e-6}]]
        if {[dict exists $window edges]} {
            set wanted [dict get $window edges]
            if {$edges < $wanted} {
                incr missing [expr {$wanted - $edges}]
                puts [format "missing edges: %s, %d of %d edges" $name $edges $wanted]
            }
        } else {
            set wanted [expr {abs($expected - $previous)}]
        }
        if {$edges > $wanted} {
            incr extra [expr {$edges - $wanted}]
            puts [format "extra edges: %s, %d edges" $name $edges]
        }
        set previous $expected
    }
    return [list $wrong $extra $missing]
}

# HYS lines on the wrong side of mid-supply at the times of luzar::hys_checks.
proc luzar::hys_errors {figures windows vdd} {
    set errors 0
    foreach {name time setting} [luzar::hys_checks $windows] {
        foreach k {0 1 2} {
            set volts [luzar::figure $figures hys${k}_$name]
            if {($volts > 0.5 * $vdd) != ($setting > $k)} {
                incr errors
                puts [format "wrong HYS line: hys%d at %s (%.2f us) is %.3f V" $k $name $time $volts]
            }
        }
    }
    return $errors
}

proc luzar::bench_function {} {
    set setup [luzar::setup 5]
    luzar::link_logic $setup
    set vdd [dict get $setup vdd]
    set windows [luzar::function_windows $vdd [luzar::tap_volts [dict get $setup vref] 5]]

    set wave_file [file join [dict get $setup dir] out_wave.txt]
    file delete $wave_file
    set figures [luzar::simulate $setup function [luzar::function_deck $setup "* luzar function" $windows]]
    set pass [luzar::pass_result $figures $vdd]
    set wave [luzar::read_wave $wave_file]
    lassign [luzar::function_errors $wave $windows $vdd] wrong extra missing
    set lines [luzar::hys_errors $figures $windows $vdd]

    puts "tap = 5"
    puts "code = [dict get $pass code]"
    puts "wrong_decisions = $wrong"
    puts "extra_edges = $extra"
    puts "missing_edges = $missing"
    puts "hys_line_errors = $lines"
    puts "errors = [expr {$wrong + $extra + $missing + $lines}]"
}

# MAIN
proc luzar::main {arguments} {
    set benches {trim search function drift clock centre}
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni $benches} {
        error "usage: tclsh tester/luzar_tester.tcl [join $benches |]"
    }
    luzar::bench_[lindex $arguments 0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {luzar::main $argv} message]} {
        puts stderr "luzar_tester: $message"
        exit 1
    }
}
