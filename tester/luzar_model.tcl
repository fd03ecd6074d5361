set here [file dirname [file normalize [info script]]]
source [file join $here luzar_tester.tcl]

namespace eval luzar {
    variable model_taps {0 7}
    variable bench_overdrive_mv 10
    variable record_overdrives_mv {0.5 1 2 5 10 20 50 100}
    variable limit_mv 100
    variable knee_current 0.1e-6
    variable frequencies {1e4 1e5 1e6 3e6 1e7}
    variable c1_frequency 1e6       ;# where n2's admittance gives C1 and its coupling into n1
    variable c2_frequency 1e7
    variable width_settings {1 2 3}
    variable width_margin_mv 1.5    ;# beyond the expected trip points, where one state only is left
    variable width_step_uv 50
    variable width_dt_ns 10         ;# at 100 ns the model missed its rising trip at HYST 3, fast; 1 to 50 ns agree
    # The model's delay on its ramps widens its band at HYST 1 by about 1 %
    # at this rate, and by 2 % at four times the rate.
    variable width_rate 5.0         ;# V/s
}

# DECK PARTS
proc luzar::model_elements {} {
    return [join {
        {* SUPPLIES, SOURCE AND LOAD}
        {vvdd vdd 0 {vdd}}
        {vvref vref 0 {vref}}
        {vbias bias_supply 0 {vdd}}
        {iibias bias_supply ibias {ibias}}
        {rsource sig vin 10k}
        {xload load_out out vdd 0 sg13g2_inv_1}
        {cload out 0 10f}
    } \n]
}

proc luzar::model_head {setup title} {
    return [join [list \
        $title \
        [luzar::includes $setup {netlist/luzar_analog.spice bench/luzar_controls.spice}] \
        {} {* DEVICE UNDER TEST} [luzar::analog_instance [dict get $setup tap]] \
        {} [luzar::model_elements]] \n]
}

# Real and imaginary parts of a complex vector at each frequency.
proc luzar::ac_lines {vector name} {
    variable frequencies
    set lines [list "let ${name}_re = real($vector)" "let ${name}_im = imag($vector)"]
    foreach frequency $frequencies {
        set label [luzar::frequency_label $frequency]
        lappend lines \
            "meas ac ${name}_re_$label find ${name}_re at=$frequency" \
            "meas ac ${name}_im_$label find ${name}_im at=$frequency"
    }
    return $lines
}

proc luzar::frequency_label {frequency} {
    return [string map {. p + {}} [format %g $frequency]]
}

# FREE N2
# Trip points at codes 0 and +-31, n2 at the trip point, n2 held at each
# overdrive either side of the tap, and n2's response at the trip point.
proc luzar::free_deck {setup} {
    variable record_overdrives_mv
    set vdd [dict get $setup vdd]
    set level [format %g [expr {$vdd / 2.0}]]
    set tap [luzar::tap_volts [dict get $setup vref] [dict get $setup tap]]
    set lines [list \
        [luzar::model_head $setup "* luzar model parameters with n2 free, tap [dict get $setup tap]"] \
        "vsig sig 0 dc [format %g [expr {$tap - 0.05}]] ac 1" \
        {} .control \
        op \
        {let tap = v(xdut.tap)} \
        {echo "tap_ref = $&tap"} \
        {set tap_value = "$&tap"}]
    lappend lines {*}[luzar::trip_lines 0 wide $setup] \
        "meas dc n2_trip find v([luzar::core_net $setup n2]) when v(out)=$level rise=1"
    foreach code {31 -31} {
        lappend lines {*}[luzar::trip_lines $code wide $setup]
    }
    lappend lines {*}[luzar::set_code_lines 0 $vdd]

    foreach millivolts $record_overdrives_mv {
        foreach {side sign} {low - high +} {
            lappend lines \
                "let level = \$tap_value $sign ${millivolts}m" \
                {set level = "$&level"} \
                {alter vsig dc = $level} \
                op \
                "let n2_$side = v([luzar::core_net $setup n2])" \
                "echo \"n2_${side}_[luzar::millivolt_label $millivolts]mv = \$&n2_$side\""
        }
    }

    lappend lines {alter vsig dc = $trip_z0} {ac dec 20 1k 100meg}
    lappend lines {*}[luzar::ac_lines v([luzar::core_net $setup n2]) voc]
    lappend lines {echo "deck_end = 1"} .endc .end {}
    return [join $lines \n]
}

# FORCED N2 AND O2
# With n2 held at its trip level, the pair's output current gives the tail,
# gm1 and the mirror pole. With o2 held at the inverter's trip, the current
# into o2 as n2 is swept gives M7, gm6 and M6 at n2's high limit. Last, n1 is
# grounded for AC through cn1 and n2 is moved at its trip level and at each
# held low level: the current into n1 gives n2's coupling into the mirror,
# which grows where M4 leaves saturation.
proc luzar::forced_deck {setup values} {
    variable record_overdrives_mv
    variable c1_frequency
    set trip [dict get $values trip]
    set n2_trip [dict get $values n2_trip]
    set n2_high [dict get $values n2_high]
    set lines [list \
        [luzar::model_head $setup "* luzar model parameters with n2 and o2 forced, tap [dict get $setup tap]"] \
        [format "vsig sig 0 dc %.7f ac 1" $trip] \
        [format "vforce %s 0 dc %.6f ac 0" [luzar::core_net $setup n2] $n2_trip] \
        [format "vo2 xdut.o2 0 dc %.6f ac 0" [dict get $values inv_trip]] \
        "cn1 [luzar::core_net $setup n1] n1_ground 1e-21" \
        {vn1 n1_ground 0 dc 0} \
        {} .control \
        [format "dc vsig %.7f %.7f 0.5m" [expr {$trip - 0.2}] [expr {$trip + 0.2}]] \
        {meas dc pair_max max i(vforce)} \
        {meas dc pair_min min i(vforce)} \
        [format "meas dc pair_below find i(vforce) at=%.7f" [expr {$trip - 0.001}]] \
        [format "meas dc pair_above find i(vforce) at=%.7f" [expr {$trip + 0.001}]] \
        {ac dec 20 1k 100meg}]
    lappend lines {*}[luzar::ac_lines i(vforce) isc]
    lappend lines \
        {let isc_magnitude = mag(i(vforce))} \
        {meas ac isc_dc find isc_magnitude at=1e3} \
        {let mirror_level = isc_dc * sqrt(0.625)} \
        {meas ac mirror_hz when isc_magnitude=mirror_level fall=1} \
        [format "dc vforce 0 %.6f 1m" [expr {$n2_high + 0.002}]] \
        {meas dc io2_off find i(vo2) at=0} \
        [format "meas dc io2_high find i(vo2) at=%.6f" $n2_high] \
        [format "meas dc io2_below find i(vo2) at=%.6f" [expr {$n2_trip - 0.001}]] \
        [format "meas dc io2_above find i(vo2) at=%.6f" [expr {$n2_trip + 0.001}]] \
        {alter vsig acmag = 0} \
        {alter vo2 acmag = 1} \
        {ac dec 20 1k 100meg}
    lappend lines {*}[luzar::ac_lines i(vo2) yo2]

    lappend lines {alter vo2 acmag = 0} {alter vforce acmag = 1} {alter cn1 = 1}
    set levels [list trip $n2_trip]
    foreach millivolts $record_overdrives_mv {
        lappend levels [luzar::millivolt_label $millivolts]mv [dict get $values n2_low_[luzar::millivolt_label $millivolts]mv]
    }
    foreach {label level} $levels {
        lappend lines \
            [format "alter vforce dc = %.6f" $level] \
            {ac dec 5 1e5 1e7} \
            {let cn1_f = imag(i(vn1)) / (2 * pi * real(frequency))} \
            "meas ac cn1_$label find cn1_f at=$c1_frequency"
    }
    lappend lines {echo "deck_end = 1"} .endc .end {}
    return [join $lines \n]
}

# OUTPUT INVERTER
# Its trip level, and its delay after o2 crosses it on a fast and on a slow
# transition, with the load of the delay deck.
proc luzar::inverter_ramps {} {
    return {2 100}
}

proc luzar::inverter_deck {setup} {
    set vdd [dict get $setup vdd]
    set half [format %g [expr {$vdd / 2.0}]]
    lassign [luzar::inverter_ramps] fast slow
    set points [list 0 $vdd 1e-6 $vdd [expr {1e-6 + $fast * 1e-9}] 0 \
        2e-6 0 [expr {2e-6 + $fast * 1e-9}] $vdd \
        3e-6 $vdd [expr {3e-6 + $slow * 1e-9}] 0 \
        4e-6 0 [expr {4e-6 + $slow * 1e-9}] $vdd 5e-6 $vdd]
    set pwl {}
    foreach value $points {
        lappend pwl [format %g $value]
    }
    set lines [list \
        "* luzar output inverter" \
        [luzar::includes $setup {}] \
        {} {* DEVICE UNDER TEST} \
        {xout vdd 0 o2 out luzar_outbuf} \
        {xload load_out out vdd 0 sg13g2_inv_1} \
        {cload out 0 10f} \
        {vvdd vdd 0 {vdd}} \
        "vo2 o2 0 dc $half pwl([join $pwl { }])" \
        {} .control \
        "dc vo2 0 $vdd 0.5m" \
        "meas dc inv_trip when v(out)=$half fall=1" \
        {set inv_trip = "$&inv_trip"} \
        {tran 0.1n 5u} \
        "meas tran rise_fast trig v(o2) val=\$inv_trip fall=1 targ v(out) val=$half rise=1" \
        "meas tran fall_fast trig v(o2) val=\$inv_trip rise=1 targ v(out) val=$half fall=1" \
        "meas tran rise_slow trig v(o2) val=\$inv_trip fall=2 targ v(out) val=$half rise=2" \
        "meas tran fall_slow trig v(o2) val=\$inv_trip rise=2 targ v(out) val=$half fall=2"]
    foreach name {rise_fast fall_fast rise_slow fall_slow} {
        lappend lines "echo \"inverter_$name = \$&$name\""
    }
    lappend lines {echo "deck_end = 1"} .endc .end {}
    return [join $lines \n]
}

# TRANSISTOR DELAY
# bench/delay.sp itself, with this run's includes, at the tap's common mode.
proc luzar::delay_deck {setup} {
    set path [file join [dict get $setup root] bench delay.sp]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set vcm [format %g [luzar::tap_volts [dict get $setup vref] [dict get $setup tap]]]
    set kept [list [lindex $lines 0] \
        [luzar::includes $setup {netlist/luzar_analog.spice bench/luzar_controls.spice}] \
        ".param vcm=$vcm"]
    set includes 0
    set ends 0
    foreach line [lrange $lines 1 end] {
        if {[string match .include* $line]} {
            incr includes
            continue
        }
        if {$line eq ".endc"} {
            incr ends
            lappend kept {echo "deck_end = 1"}
        }
        lappend kept $line
    }
    if {$includes != 2 || $ends != 1} {
        error "bench/delay.sp no longer has the two includes and one control block expected"
    }
    return [join $kept \n]
}

# HYSTERESIS WIDTH
# HYST settings 1 to 3 switch in 2, 4 and 8 units on thermometer lines.
proc luzar::hysteresis_units {setting} {
    if {$setting ni {0 1 2 3}} {
        error "HYST setting $setting is not 0 to 3"
    }
    return [lindex {0 2 4 8} $setting]
}

proc luzar::set_hyst_lines {setting vdd} {
    set lines {}
    foreach k {0 1 2} {
        lappend lines [format "alter v.xcontrols.vhys%d dc=%g" $k [expr {($setting > $k) * $vdd}]]
    }
    return $lines
}

# Ends of the sweeps at one setting (V): k steps past the trip point at
# code 0 and HYST 0 on either side, and a margin beyond.
proc luzar::width_span {trip step setting} {
    variable width_margin_mv
    set half [expr {[luzar::hysteresis_units $setting] * $step + $width_margin_mv * 1e-3}]
    return [list [expr {$trip - $half}] [expr {$trip + $half}]]
}

# A DC sweep up and one down at each setting, as in the width deck of the
# benches. Each starts where the macro has one state only and continues
# from the point before, so OUT holds its state up to the trip point. OUT
# is read one step inside either end of each sweep.
proc luzar::width_deck {setup trip step} {
    variable width_settings
    variable width_step_uv
    set vdd [dict get $setup vdd]
    set level [format %g [expr {$vdd / 2.0}]]
    set inside [expr {$width_step_uv * 1e-6}]
    set lines [list \
        [luzar::model_head $setup "* luzar hysteresis widths, tap [dict get $setup tap]"] \
        [format "vsig sig 0 dc %.7f" $trip] \
        {} .control]
    foreach setting $width_settings {
        lassign [luzar::width_span $trip $step $setting] low high
        set name hyst$setting
        lappend lines {*}[luzar::set_hyst_lines $setting $vdd] \
            [format "dc vsig %.7f %.7f %gu" $low $high $width_step_uv] \
            [format "meas dc ${name}_up_start find v(out) at=%.7f" [expr {$low + $inside}]] \
            [format "meas dc ${name}_up_end find v(out) at=%.7f" [expr {$high - $inside}]] \
            "meas dc ${name}_rise find v(vin) when v(out)=$level rise=1" \
            [format "dc vsig %.7f %.7f -%gu" $high $low $width_step_uv] \
            [format "meas dc ${name}_down_start find v(out) at=%.7f" [expr {$high - $inside}]] \
            [format "meas dc ${name}_down_end find v(out) at=%.7f" [expr {$low + $inside}]] \
            "meas dc ${name}_fall find v(vin) when v(out)=$level fall=1"
    }
    lappend lines {echo "deck_end = 1"} .endc .end {}
    return [join $lines \n]
}

# Widths in mV at each setting, rising less falling trip point. OUT must
# start and end each sweep at its rails, so a sweep that missed a trip point
# or started between two states fails.
proc luzar::transistor_widths {figures vdd} {
    variable width_settings
    set widths {}
    foreach setting $width_settings {
        set name hyst$setting
        set ends {}
        foreach end {up_start up_end down_start down_end} {
            if {[catch {luzar::level [luzar::figure $figures ${name}_$end] $vdd} state]} {
                error "HYST $setting, sweep end $end: $state"
            }
            lappend ends $state
        }
        if {$ends ne {0 1 1 0}} {
            error "OUT is not low, high, high, low at the ends of the sweeps at HYST $setting ($ends)"
        }
        set width [expr {1e3 * ([luzar::figure $figures ${name}_rise] - [luzar::figure $figures ${name}_fall])}]
        if {$width <= 0} {
            error [format "HYST %d: rising trip point %.3f mV below the falling one" $setting [expr {-$width}]]
        }
        lappend widths $width
    }
    return $widths
}

# One hysteresis unit (V), the least-squares fit of the widths (mV) at
# settings 1 to 3 to 2k units.
proc luzar::hysteresis_step {widths} {
    variable width_settings
    if {[llength $widths] != [llength $width_settings]} {
        error "[llength $widths] widths for [llength $width_settings] settings"
    }
    set products 0.0
    set squares 0.0
    foreach setting $width_settings width $widths {
        if {![string is double -strict $width] || $width <= 0} {
            error "width '$width' at HYST $setting is not a positive number"
        }
        set span [expr {2 * [luzar::hysteresis_units $setting]}]
        set products [expr {$products + $span * $width}]
        set squares [expr {$squares + $span * $span}]
    }
    return [expr {1e-3 * $products / $squares}]
}

# PARAMETERS
proc luzar::complex_ratio {a_re a_im b_re b_im} {
    set size [expr {double($b_re) * $b_re + double($b_im) * $b_im}]
    if {$size == 0.0} {
        error "division by a zero phasor"
    }
    return [list [expr {($a_re * $b_re + $a_im * $b_im) / $size}] \
        [expr {($a_im * $b_re - $a_re * $b_im) / $size}]]
}

# Admittance on n2 at one frequency, from the short-circuit current and the
# open-circuit voltage of the first stage.
proc luzar::n2_admittance {free forced frequency} {
    set label [luzar::frequency_label $frequency]
    return [luzar::complex_ratio \
        [luzar::figure $forced isc_re_$label] [luzar::figure $forced isc_im_$label] \
        [luzar::figure $free voc_re_$label] [luzar::figure $free voc_im_$label]]
}

proc luzar::millivolt_label {millivolts} {
    return [string map {. p} [format %g $millivolts]]
}

# Level at which the knee current is knee_current, and its e-fold, from n2
# held at two input voltages about the tap (V). The knee current is what the
# pair drives into n2 less what the output conductance takes.
proc luzar::knee {gm1 itail gout1 offset n2_trip held} {
    variable knee_current
    set currents {}
    set levels {}
    foreach {volts n2} $held {
        set drive [expr {$itail * tanh($gm1 * ($volts - $offset) / $itail)}]
        set knee [expr {($volts > 0 ? 1.0 : -1.0) * ($drive - $gout1 * ($n2 - $n2_trip))}]
        lappend currents $knee
        lappend levels $n2
    }
    lassign $currents inner outer
    lassign $levels inner_n2 outer_n2
    if {$inner <= 0 || $outer <= $inner || $inner_n2 == $outer_n2} {
        error [format "no knee on n2 between %.4f V and %.4f V (%.3g A and %.3g A)" \
            $inner_n2 $outer_n2 $inner $outer]
    }
    set slope [expr {abs($outer_n2 - $inner_n2) / log($outer / $inner)}]
    set direction [expr {$outer_n2 > $inner_n2 ? 1.0 : -1.0}]
    set level [expr {$outer_n2 + $direction * $slope * log($knee_current / $outer)}]
    return [list $level $slope]
}

# Knee from two neighbouring held levels, from the pair at index first
# onwards. Where the output conductance alone holds n2 at the smaller
# overdrive, the next pair outwards is taken.
proc luzar::knee_fit {gm1 itail gout1 offset n2_trip held first} {
    if {$first < 0} {
        error "no held level below the overdrive"
    }
    set count [expr {[llength $held] / 2}]
    for {set k $first} {$k + 1 < $count} {incr k} {
        set pair [lrange $held [expr {2 * $k}] [expr {2 * $k + 3}]]
        if {![catch {luzar::knee $gm1 $itail $gout1 $offset $n2_trip $pair} result]} {
            return $result
        }
    }
    error "no knee on n2: $result"
}

# Gate-drain capacitance of M4 below saturation, from n2's coupling into n1
# at held levels (n2 and coupling in F, from the smallest overdrive out) less
# the coupling at the trip level, which c1 already holds. It grows linearly
# as n2 falls, so two levels give its slope and the level of saturation.
# Where M4 is still saturated at the inner level, the next pair outwards is taken.
proc luzar::triode_fit {trip held first} {
    if {$first < 0} {
        error "no held level below the overdrive"
    }
    set count [expr {[llength $held] / 2}]
    for {set k $first} {$k + 1 < $count} {incr k} {
        lassign [lrange $held [expr {2 * $k}] [expr {2 * $k + 3}]] inner_n2 inner outer_n2 outer
        set inner [expr {$inner - $trip}]
        set outer [expr {$outer - $trip}]
        if {$inner > 0 && $outer > $inner && $outer_n2 < $inner_n2} {
            set slope [expr {($outer - $inner) / ($inner_n2 - $outer_n2)}]
            return [list $slope [expr {$inner_n2 + $inner / $slope}]]
        }
    }
    error "no growth of n2's coupling into n1 below the trip level"
}

# Intrinsic delay and slope factor of one inverter edge, from the fast and
# slow ramps (delays in s, ramp times in ns).
proc luzar::inverter_edge {fast slow} {
    lassign [luzar::inverter_ramps] fast_ramp slow_ramp
    if {$fast <= 0 || $slow <= 0} {
        error "inverter delay measures failed"
    }
    set slope [expr {($slow - $fast) * 1e9 / ($slow_ramp - $fast_ramp)}]
    set intrinsic [expr {$fast * 1e9 - $slope * $fast_ramp}]
    return [list $intrinsic $slope]
}

proc luzar::inverter_parameters {figures} {
    lassign [luzar::inverter_edge [luzar::figure $figures inverter_rise_fast] \
        [luzar::figure $figures inverter_rise_slow]] rise_delay rise_slope
    lassign [luzar::inverter_edge [luzar::figure $figures inverter_fall_fast] \
        [luzar::figure $figures inverter_fall_slow]] fall_delay fall_slope
    return [dict create inv_trip [luzar::figure $figures inv_trip] \
        rise_delay $rise_delay rise_slope $rise_slope fall_delay $fall_delay fall_slope $fall_slope]
}

proc luzar::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "parameter $name is $value, not a positive number"
    }
    return $value
}

# Knees of n2 and M4's coupling below saturation at one overdrive. Held
# holds n2 and the coupling into n1 at every recorded overdrive (n2_low_*,
# n2_high_*, cn1_*) and cn1_trip; the fit starts at the overdrive below.
proc luzar::knee_parameters {parameters held tap millivolts} {
    set first [expr {[lsearch -real $luzar::record_overdrives_mv $millivolts] - 1}]
    set result [dict create]
    foreach side {low high} sign {-1 1} {
        set levels {}
        foreach record $luzar::record_overdrives_mv {
            lappend levels [expr {$sign * $record * 1e-3}] \
                [dict get $held n2_${side}_[luzar::millivolt_label $record]mv]
        }
        lassign [luzar::knee_fit [dict get $parameters gm1] [dict get $parameters itail] \
            [dict get $parameters gout1] [dict get $parameters offset] \
            [dict get $parameters n2_trip] $levels $first] level slope
        if {$side eq "low"} {
            dict set result knee_low $level
            dict set result knee_low_v $slope
        } else {
            dict set result knee_top [expr {$level - $tap}]
            dict set result knee_top_v $slope
        }
    }

    # M4 below saturation, at the same held levels as the low knee
    set levels {}
    foreach record $luzar::record_overdrives_mv {
        set label [luzar::millivolt_label $record]mv
        lappend levels [dict get $held n2_low_$label] [dict get $held cn1_$label]
    }
    lassign [luzar::triode_fit [dict get $held cn1_trip] $levels $first] slope saturation
    dict set result cgd4_slope $slope
    dict set result n2_sat $saturation
    return $result
}

# Model parameters of one tap from the free and forced runs. The n2 limits
# are n2 held at the largest overdrive, the knees are fitted at the given one.
proc luzar::tap_parameters {setup free forced inverter millivolts} {
    variable limit_mv
    variable c1_frequency
    variable c2_frequency
    set tap [luzar::figure $free tap_z0]
    set parameters [dict create vdd [dict get $setup vdd]]

    set below [luzar::figure $forced pair_below]
    set above [luzar::figure $forced pair_above]
    dict set parameters gm1 [luzar::positive gm1 [expr {($above - $below) / 0.002}]]
    dict set parameters itail [luzar::positive itail \
        [expr {([luzar::figure $forced pair_max] - [luzar::figure $forced pair_min]) / 2.0}]]
    dict set parameters tau_mirror [luzar::positive tau_mirror \
        [expr {1.0 / (2.0 * acos(-1) * [luzar::figure $forced mirror_hz])}]]

    lassign [luzar::n2_admittance $free $forced 1e4] conductance
    lassign [luzar::n2_admittance $free $forced $c1_frequency] - susceptance
    dict set parameters gout1 [luzar::positive gout1 $conductance]
    dict set parameters c1 [luzar::positive c1 [expr {$susceptance / (2.0 * acos(-1) * $c1_frequency)}]]
    dict set parameters knee_current $luzar::knee_current

    set offset [expr {[luzar::figure $free trip_z0] - $tap}]
    set n2_trip [luzar::figure $free n2_trip]
    set n2_low [luzar::figure $free n2_low_${limit_mv}mv]
    set n2_high [luzar::figure $free n2_high_${limit_mv}mv]
    if {!($n2_low < $n2_trip && $n2_trip < $n2_high)} {
        error [format "n2 limits %.4f and %.4f V do not hold the trip level %.4f V" $n2_low $n2_high $n2_trip]
    }
    dict set parameters n2_trip $n2_trip
    dict set parameters n2_low $n2_low
    dict set parameters n2_top [expr {$n2_high - $tap}]

    # Knees from n2 held at the overdrive and at the one below it.
    dict set parameters offset $offset
    set held [dict create cn1_trip [luzar::figure $forced cn1_trip]]
    foreach record $luzar::record_overdrives_mv {
        set label [luzar::millivolt_label $record]mv
        dict set held n2_low_$label [luzar::figure $free n2_low_$label]
        dict set held n2_high_$label [luzar::figure $free n2_high_$label]
        dict set held cn1_$label [luzar::figure $forced cn1_$label]
    }
    set parameters [dict merge $parameters [luzar::knee_parameters $parameters $held $tap $millivolts]]

    set i7 [luzar::positive i7 [luzar::figure $forced io2_off]]
    dict set parameters i7 $i7
    dict set parameters i6_max [luzar::positive i6_max [expr {$i7 - [luzar::figure $forced io2_high]}]]
    dict set parameters gm6 [luzar::positive gm6 \
        [expr {([luzar::figure $forced io2_below] - [luzar::figure $forced io2_above]) / 0.002}]]
    set label [luzar::frequency_label $c2_frequency]
    dict set parameters c2 [luzar::positive c2 \
        [expr {-[luzar::figure $forced yo2_im_$label] / (2.0 * acos(-1) * $c2_frequency)}]]

    dict for {name value} $inverter {
        dict set parameters $name $value
    }
    dict set parameters step [luzar::positive step \
        [expr {([luzar::figure $free trip_p31] - [luzar::figure $free trip_m31]) / 62.0}]]
    return $parameters
}

# MODEL RUN
# Bench delay or hysteresis around the model.
proc luzar::compile_model {dir {bench delay}} {
    set compiled [file join $dir luzar_comp_$bench.vvp]
    exec iverilog -g2012 -Wall -s luzar_comp_${bench}_tb -o $compiled \
        [file join $luzar::root model luzar_comp.sv] \
        [file join $luzar::root model luzar_comp_${bench}_tb.sv] 2>@1
    return $compiled
}

proc luzar::plusargs {parameters} {
    set arguments {}
    dict for {name value} $parameters {
        lappend arguments +$name=[format %.8g $value]
    }
    return $arguments
}

# Rising and falling delay of the model in ns.
proc luzar::model_delays {compiled parameters vtap overdrive} {
    set text [exec vvp -n $compiled {*}[luzar::plusargs $parameters] \
        +vtap=[format %.7f $vtap] +overdrive=[format %g $overdrive] +dt_ns=0.1]
    return [luzar::model_result $text]
}

proc luzar::model_result {text} {
    foreach line [split $text \n] {
        if {[string match error* $line]} {
            error "model: $line"
        }
    }
    if {![string match "*\$finish called*" $text]} {
        error "model run did not finish"
    }
    set figures [luzar::figures $text]
    return [list [luzar::figure $figures tpd_rise_ns] [luzar::figure $figures tpd_fall_ns]]
}

# Width of the model in mV at one setting, on ramps between low and high (V).
proc luzar::model_width {compiled parameters vtap setting low high} {
    variable width_rate
    variable width_dt_ns
    set text [exec vvp -n $compiled {*}[luzar::plusargs $parameters] \
        +vtap=[format %.7f $vtap] +hyst=$setting +low=[format %.7f $low] +high=[format %.7f $high] \
        +rate=$width_rate +dt_ns=$width_dt_ns]
    return [luzar::model_width_result $text]
}

proc luzar::model_width_result {text} {
    foreach line [split $text \n] {
        if {[string match error* $line]} {
            error "model: $line"
        }
    }
    if {![string match "*\$finish called*" $text]} {
        error "model run did not finish"
    }
    set width [luzar::figure [luzar::figures $text] width_mv]
    if {$width <= 0} {
        error "model width $width mV is not positive"
    }
    return $width
}

# Rising and falling delay of the transistors in ns, in the order the deck
# prints them.
proc luzar::transistor_delays {figures} {
    if {![dict exists $figures tpd_ns]} {
        error "figure tpd_ns is missing"
    }
    set values [dict get $figures tpd_ns]
    if {[llength $values] != 2} {
        error "the delay deck printed [llength $values] delays, not 2"
    }
    return $values
}

proc luzar::error_pct {quantity unit model transistor} {
    foreach value [list $model $transistor] {
        if {![string is double -strict $value]} {
            error "$quantity '$value' is not a number"
        }
    }
    if {$transistor <= 0} {
        error "transistor $quantity $transistor $unit is not positive"
    }
    return [expr {100.0 * ($model - $transistor) / $transistor}]
}

proc luzar::delay_error_pct {model transistor} {
    return [luzar::error_pct delay ns $model $transistor]
}

proc luzar::width_error_pct {model transistor} {
    return [luzar::error_pct width mV $model $transistor]
}

# BENCH
# One figure for each line, column by column, so that a row reads every line's value in turn.
proc luzar::print_columns {lines columns} {
    foreach {index name format} $columns {
        foreach line $lines {
            puts [format "%s = $format" $name [lindex $line $index]]
        }
    }
}

proc luzar::bench_model {} {
    variable limit_mv
    variable model_taps
    variable bench_overdrive_mv
    variable record_overdrives_mv
    variable width_settings
    set setup [luzar::setup 0]
    set dir [dict get $setup dir]
    set compiled [luzar::compile_model $dir]
    set hysteresis [luzar::compile_model $dir hysteresis]
    set inverter [luzar::inverter_parameters \
        [luzar::simulate $setup model_inverter [luzar::inverter_deck $setup]]]

    set lines {}
    set width_lines {}
    foreach tap $model_taps {
        dict set setup tap $tap
        set free [luzar::simulate $setup model_free_tap$tap [luzar::free_deck $setup]]
        set values [dict create \
            trip [luzar::figure $free trip_z0] \
            n2_trip [luzar::figure $free n2_trip] \
            n2_high [luzar::figure $free n2_high_${limit_mv}mv] \
            inv_trip [dict get $inverter inv_trip]]
        foreach millivolts $record_overdrives_mv {
            set label n2_low_[luzar::millivolt_label $millivolts]mv
            dict set values $label [luzar::figure $free $label]
        }
        set forced [luzar::simulate $setup model_forced_tap$tap [luzar::forced_deck $setup $values]]
        set parameters [luzar::tap_parameters $setup $free $forced $inverter $bench_overdrive_mv]
        set vtap [luzar::figure $free tap_z0]

        # Hysteresis unit from the transistors' widths
        set trip [luzar::figure $free trip_z0]
        set step [dict get $parameters step]
        set widths [luzar::transistor_widths [luzar::simulate $setup model_width_tap$tap \
            [luzar::width_deck $setup $trip $step]] [dict get $setup vdd]]
        dict set parameters hys_step [luzar::hysteresis_step $widths]

        dict for {name value} $parameters {
            puts [format "tap%d_%s = %.6g" $tap $name $value]
        }
        puts [format "tap%d_vtap = %.7f" $tap $vtap]
        foreach millivolts $record_overdrives_mv {
            set label [luzar::millivolt_label $millivolts]
            foreach side {low high} {
                puts [format "tap%d_n2_%s_%smv = %.6f" $tap $side $label \
                    [luzar::figure $free n2_${side}_${label}mv]]
            }
            puts [format "tap%d_cn1_%smv = %.6g" $tap $label [luzar::figure $forced cn1_${label}mv]]
        }
        puts [format "tap%d_cn1_trip = %.6g" $tap [luzar::figure $forced cn1_trip]]

        set transistor [luzar::transistor_delays \
            [luzar::simulate $setup model_delay_tap$tap [luzar::delay_deck $setup]]]
        set model [luzar::model_delays $compiled $parameters $vtap [expr {$bench_overdrive_mv * 1e-3}]]
        foreach edge {rise fall} modelled $model measured $transistor {
            lappend lines [list $tap $edge $modelled $measured [luzar::delay_error_pct $modelled $measured]]
        }

        set started [clock milliseconds]
        foreach setting $width_settings measured $widths {
            lassign [luzar::width_span $trip $step $setting] low high
            set modelled [luzar::model_width $hysteresis $parameters $vtap $setting $low $high]
            lappend width_lines [list $tap $setting $modelled $measured [luzar::width_error_pct $modelled $measured]]
        }
        puts [format "model_ramps_tap%d_seconds = %.1f" $tap [expr {([clock milliseconds] - $started) / 1000.0}]]
    }

    foreach line $lines {
        lassign $line tap edge modelled measured error
        puts [format "tap%d_%s_model_ns = %.2f" $tap $edge $modelled]
        puts [format "tap%d_%s_transistor_ns = %.2f" $tap $edge $measured]
        puts [format "tap%d_%s_error_pct = %.2f" $tap $edge $error]
    }
    luzar::print_columns $lines {2 model_tpd_ns %.2f 3 transistor_tpd_ns %.2f 4 delay_error_pct %.2f}

    foreach line $width_lines {
        lassign $line tap setting modelled measured error
        puts [format "tap%d_hyst%d_model_width_mv = %.3f" $tap $setting $modelled]
        puts [format "tap%d_hyst%d_transistor_width_mv = %.3f" $tap $setting $measured]
        puts [format "tap%d_hyst%d_width_error_pct = %.2f" $tap $setting $error]
    }
    luzar::print_columns $width_lines {2 model_width_mv %.3f 3 transistor_width_mv %.3f 4 width_error_pct %.2f}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {luzar::bench_model} message]} {
        puts stderr "luzar_model: $message"
        exit 1
    }
}
