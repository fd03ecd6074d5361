namespace eval luzar {
    variable period_us 1.0      ;# trim clock
    variable start_us 3.5       ;# clock edge that samples START
    variable pass_clocks 50
    variable noise_seed 4242    ;# noise on VIN during the ramps at HYST 3
    variable noise_mv 1.0       ;# rms
    variable noise_step_us 0.25
}

# TIMES OF THE PASS
proc luzar::edge_us {clocks} {
    variable start_us
    variable period_us
    return [expr {$start_us + $clocks * $period_us}]
}

# Sign decision, taken eight clocks after START, read a quarter period later.
proc luzar::sign_read_us {} {
    variable period_us
    return [expr {[luzar::edge_us 8] + 0.25 * $period_us}]
}

proc luzar::done_read_us {} {
    variable pass_clocks
    return [expr {[luzar::edge_us $pass_clocks] + 1.0}]
}

proc luzar::tap_volts {vref tap} {
    return [expr {$vref * (7 + $tap) / 21.0}]
}

proc luzar::node_name {code} {
    if {$code < 0} {
        return m[expr {-$code}]
    }
    if {$code > 0} {
        return p$code
    }
    return z0
}

# DECK PARTS
# Once sign-off supplies the drawn macro, its hand-written netlist is left out and the core's
# inner nets carry the flat names of the extraction (xcore_n2 for xcore.n2).
proc luzar::netlist_has {setup cell} {
    set path [dict get $setup netlist]
    if {![file readable $path]} {
        return 0
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]
}

proc luzar::macro_extracted {setup} {
    return [luzar::netlist_has $setup luzar_analog]
}

# A schematic run's netlist holds the core as a subcircuit of its own, so its nets keep their hierarchy.
proc luzar::core_net {setup net} {
    if {[luzar::macro_extracted $setup] && ![luzar::netlist_has $setup luzar_core]} {
        return xdut.xcore_$net
    }
    return xdut.xcore.$net
}

proc luzar::includes {setup files} {
    set extracted [luzar::macro_extracted $setup]
    set lines [list \
        ".include [dict get $setup header]" \
        ".include [dict get $setup netlist]"]
    foreach file $files {
        if {$extracted && $file eq "netlist/luzar_analog.spice"} {
            continue
        }
        lappend lines ".include [file join [dict get $setup root] $file]"
    }
    return [join $lines \n]
}

# Bench elements come after the device under test, because every kit
# device draws its mismatch in the order of expansion.
proc luzar::bench_elements {} {
    return [join {
        {* SUPPLIES AND LOAD}
        {vvdd vdd 0 {vdd}}
        {vvref vref 0 {vref}}
        {iibias vdd ibias {ibias}}
        {xsource sig vin 0 rppd w=1u l=38.8u}
        {xinverter outb out vdd 0 sg13g2_inv_1}
        {xwire out 0 cparasitic c=10f}
    } \n]
}

# HYST pins: one setting from 0 to 3, or pairs of a time in us and the setting
# that takes over then, with edges of 10 ns.
proc luzar::hyst_pins {hyst} {
    if {[llength $hyst] == 1} {
        set hyst [list 0 $hyst]
    }
    if {[llength $hyst] % 2} {
        error "HYST plan $hyst is not pairs of time and setting"
    }
    set previous ""
    foreach {time setting} $hyst {
        if {![string is integer -strict $setting] || $setting < 0 || $setting > 3} {
            error "HYST setting $setting is outside 0 to 3"
        }
        if {![string is double -strict $time] || ($previous ne "" && $time <= $previous)} {
            error "HYST plan $hyst does not run forward in time"
        }
        set previous $time
    }

    set lines {}
    foreach k {0 1} {
        set points {}
        set level ""
        foreach {time setting} $hyst {
            set next [expr {($setting >> $k) & 1 ? "{vdd}" : "0"}]
            if {$level eq ""} {
                lappend points 0 $next
            } elseif {$next ne $level} {
                lappend points [format %gu $time] $level [format %gu [expr {$time + 0.01}]] $next
            }
            set level $next
        }
        if {[llength $points] == 2} {
            lappend lines "vhyst$k hyst$k 0 $level"
        } else {
            lappend lines "vhyst$k hyst$k 0 pwl([join $points { }])"
        }
    }
    return $lines
}

proc luzar::logic_pins {tap {hyst 0}} {
    variable period_us
    set half_us [expr {$period_us / 2.0}]
    set start_on [expr {[luzar::edge_us 0] - 0.7 * $period_us}]
    set start_off [expr {$start_on + $period_us}]
    set lines [list \
        {* LOGIC PINS} \
        [format "vclk clk 0 pulse(0 {vdd} %gu 5n 5n %gu %gu)" \
            $half_us [expr {$half_us - 0.005}] $period_us] \
        "vrst rst_n 0 pwl(0 0 2u 0 2.01u {vdd})" \
        [format "vstart start 0 pwl(0 0 %gu 0 %gu {vdd} %gu {vdd} %gu 0)" \
            $start_on [expr {$start_on + 0.01}] $start_off [expr {$start_off + 0.01}]] \
        "vload load 0 0"]
    foreach k {0 1 2 3 4 5} {
        lappend lines "vcode$k code$k 0 0"
    }
    foreach k {0 1 2} {
        lappend lines [format "vtap%d tap%d 0 %s" $k $k \
            [expr {($tap >> $k) & 1 ? "{vdd}" : "0"}]]
    }
    lappend lines {*}[luzar::hyst_pins $hyst]
    return [join $lines \n]
}

proc luzar::macro_instance {} {
    return [join {
        {xdut vdd 0 vin vref ibias clk rst_n start load code0 code1 code2 code3 code4 code5}
        {+ tap0 tap1 tap2 hyst0 hyst1 out trim0 trim1 trim2 trim3 trim4 trim5 done luzar}
    } \n]
}

proc luzar::analog_instance {tap} {
    return [join [list \
        {xdut vdd 0 vin vref ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cal} \
        {+ trim0 trim1 trim2 trim3 trim4 trim5 half hys0 hys1 hys2 out luzar_analog} \
        {xcontrols vdd 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cal} \
        "+ trim0 trim1 trim2 trim3 trim4 trim5 half hys0 hys1 hys2 luzar_controls tap=$tap code=0 cal=0 half=0"] \n]
}

# Code readout after DONE, the sign bit just after the first decision, and
# the bias and tap lines before START, by which the offset run is matched
# to this one. VIN must then sit well below the tap, because a comparator
# left at its trip point moves both lines.
proc luzar::pass_measures {} {
    set done [format %gu [luzar::done_read_us]]
    set sign [format %gu [luzar::sign_read_us]]
    set quiet [format %gu [expr {[luzar::edge_us 0] - 0.2}]]
    set lines [list \
        "meas tran sign_v find v(trim5) at=$sign" \
        "meas tran vbp_v find v(xdut.xanalog.vbp) at=$quiet" \
        "meas tran tap_v find v(xdut.xanalog.tap) at=$quiet" \
        "meas tran done_v find v(done) at=$done"]
    foreach k {0 1 2 3 4 5} {
        lappend lines "meas tran trim${k}_v find v(trim$k) at=$done"
    }
    return [join $lines \n]
}

# TRIM PASS WITH THE LOGIC
# The rows of the specification take the pass at HYST 0.
proc luzar::pass_deck {setup title {hyst 0}} {
    set tap [dict get $setup tap]
    set stop [format %gu [expr {[luzar::done_read_us] + 0.5}]]
    return [join [list \
        $title \
        [luzar::includes $setup {netlist/luzar_analog.spice netlist/luzar.spice}] \
        {} {* DEVICE UNDER TEST} [luzar::macro_instance] \
        {} [luzar::bench_elements] \
        "vsig sig 0 {vref*(7+$tap)/21-0.05}" \
        {} [luzar::logic_pins $tap $hyst] \
        {} .control \
        "tran 10n $stop" \
        [luzar::pass_measures] \
        {echo "deck_end = 1"} \
        .endc \
        .end {}] \n]
}

# OFFSET AT GIVEN CODES, WITHOUT THE LOGIC
# Each code gets a sweep of VIN around a first guess, then a fine sweep
# around the crossing. A guess is "wide" (a wide coarse sweep) or an
# expression of ngspice variables set by earlier codes.
proc luzar::set_code_lines {code vdd} {
    set lines {}
    foreach k {0 1 2 3 4 5} bit [luzar::code_bits $code] {
        lappend lines [format "alter v.xcontrols.vtrim%d dc=%g" $k [expr {$bit * $vdd}]]
    }
    return $lines
}

proc luzar::trip_lines {code guess setup} {
    set name [luzar::node_name $code]
    set vdd [dict get $setup vdd]
    set centre [luzar::tap_volts [dict get $setup vref] [dict get $setup tap]]
    set level [format %g [expr {$vdd / 2.0}]]
    set lines [luzar::set_code_lines $code $vdd]
    if {$guess eq "wide"} {
        set step 250u
        set fine 5u
        lappend lines [format "dc vsig %g %g $step" [expr {$centre - 0.05}] [expr {$centre + 0.05}]]
    } else {
        set step 60u
        set fine 5u
        lappend lines \
            "let guess = $guess" \
            {let low = guess - 1.2m} \
            {let high = guess + 1.2m} \
            {set sweep_from = "$&low"} \
            {set sweep_to = "$&high"} \
            "dc vsig \$sweep_from \$sweep_to $step"
    }

    # The coarse crossing is known to one coarse step, so the fine sweep
    # spans a step on each side. Vectors stay in the plot of their sweep,
    # and a result that later codes need is kept as a variable.
    lappend lines \
        "meas dc coarse_$name when v(out)=$level rise=1" \
        "let low = coarse_$name - $step" \
        "let high = coarse_$name + $step" \
        {set sweep_from = "$&low"} \
        {set sweep_to = "$&high"} \
        "dc vsig \$sweep_from \$sweep_to $fine" \
        "meas dc trip_$name when v(out)=$level rise=1" \
        "meas dc tap_$name find v(xdut.tap) when v(out)=$level rise=1" \
        "set trip_$name = \"\$&trip_$name\""
    return $lines
}

# Title, macro with its controls, bench elements and VIN 50 mV below the tap, up to .control.
proc luzar::analog_deck_head {setup title} {
    set tap [dict get $setup tap]
    return [list \
        $title \
        [luzar::includes $setup {netlist/luzar_analog.spice bench/luzar_controls.spice}] \
        {} {* DEVICE UNDER TEST} [luzar::analog_instance $tap] \
        {} [luzar::bench_elements] \
        "vsig sig 0 {vref*(7+$tap)/21-0.05}" \
        {} .control]
}

proc luzar::offset_deck {setup title guesses} {
    set lines [concat [luzar::analog_deck_head $setup $title] [list \
        op \
        {echo "vbp_ref = $&v(xdut.vbp)"} \
        {echo "tap_ref = $&v(xdut.tap)"}]]
    foreach {code guess} $guesses {
        lappend lines {*}[luzar::trip_lines $code $guess $setup]
    }
    lappend lines {echo "deck_end = 1"} .endc .end {}
    return [join $lines \n]
}

# TRIP POINTS AT HYST 3
# As in bench/hysteresis.sp: coarse sweeps up and down in 0.5 mV steps find the band,
# and fine sweeps cross it in 50 uV steps from 1 mV outside it. A trip point is where
# OUT has left its rail by a tenth of the supply. A sweep must start at the rail that
# it leaves, and a coarse sweep must end at the other one. A fine sweep need only end
# past the trip point.
proc luzar::sweep_lines {name from to step setup tap_name ends} {
    set vdd [dict get $setup vdd]
    set low [format %g [expr {0.1 * $vdd}]]
    set high [format %g [expr {0.9 * $vdd}]]
    set inset [format %g [expr {2 * abs($step)}]]
    if {$ends ni {rails past}} {
        error "a sweep ends at the rails or past the trip point, not $ends"
    }
    if {$step > 0} {
        set wrong "${name}_start gt $low or ${name}_end lt [expr {$ends eq "rails" ? $high : $low}]"
        set edge "when v(out)=$low rise=1"
        set inner [list "$from + $inset" "$to - $inset"]
    } else {
        set wrong "${name}_start lt $high or ${name}_end gt [expr {$ends eq "rails" ? $low : $high}]"
        set edge "when v(out)=$high fall=1"
        set inner [list "$from - $inset" "$to + $inset"]
    }
    set lines [list \
        [format "dc vsig %s %s %g" $from $to $step] \
        "let inner_from = [lindex $inner 0]" \
        "let inner_to = [lindex $inner 1]" \
        "meas dc ${name}_start find v(out) at=\$&inner_from" \
        "meas dc ${name}_end find v(out) at=\$&inner_to" \
        "if $wrong" \
        "  echo \"error: OUT does not run from rail to rail in sweep $name\"" \
        "end" \
        "meas dc $name $edge"]
    if {$tap_name ne ""} {
        lappend lines "meas dc $tap_name find v(xdut.tap) $edge"
    }
    return $lines
}

proc luzar::band_lines {code setup} {
    set vdd [dict get $setup vdd]
    set centre [luzar::tap_volts [dict get $setup vref] [dict get $setup tap]]
    set from [format %g [expr {$centre - 0.025}]]
    set to [format %g [expr {$centre + 0.025}]]
    set lines {}
    foreach k {0 1 2} {
        lappend lines [format "alter v.xcontrols.vhys%d dc=%g" $k $vdd]
    }
    lappend lines {*}[luzar::set_code_lines $code $vdd]
    lappend lines \
        {*}[luzar::sweep_lines coarse_rising $from $to 0.5e-3 $setup {} rails] \
        {set coarse_rising = "$&coarse_rising"} \
        {*}[luzar::sweep_lines coarse_falling $to $from -0.5e-3 $setup {} rails] \
        {set coarse_falling = "$&coarse_falling"} \
        {let band_low = $coarse_falling - 1m} \
        {let band_high = $coarse_rising + 1m} \
        {if $coarse_falling > $coarse_rising} \
        {  let band_low = $coarse_rising - 1m} \
        {  let band_high = $coarse_falling + 1m} \
        {end} \
        {set band_low = "$&band_low"} \
        {set band_high = "$&band_high"} \
        {*}[luzar::sweep_lines rising {$band_low} {$band_high} 50e-6 $setup tap_rising past] \
        {*}[luzar::sweep_lines falling {$band_high} {$band_low} -50e-6 $setup tap_falling past]
    return $lines
}

# The bias and tap lines are read with HYST 3 on the lines, as the pass saw them
# before START. The trip point at code 0 and HYST 0 then serves the sign check
# alone, so a coarse sweep is enough.
proc luzar::band_deck {setup title code} {
    set tap [dict get $setup tap]
    set vdd [dict get $setup vdd]
    set centre [luzar::tap_volts [dict get $setup vref] $tap]
    set lines [concat [luzar::analog_deck_head $setup $title] [list \
        {* A point past a trip point is solved again from nothing, where gmin stepping is slow.} \
        "option gminsteps=0"]]
    foreach k {0 1 2} {
        lappend lines [format "alter v.xcontrols.vhys%d dc=%g" $k $vdd]
    }
    lappend lines \
        op \
        {echo "vbp_ref = $&v(xdut.vbp)"} \
        {echo "tap_ref = $&v(xdut.tap)"}
    foreach k {0 1 2} {
        lappend lines "alter v.xcontrols.vhys$k dc=0"
    }
    lappend lines \
        {*}[luzar::set_code_lines 0 $vdd] \
        {*}[luzar::sweep_lines trip_z0 [format %g [expr {$centre - 0.04}]] \
            [format %g [expr {$centre + 0.04}]] 0.5e-3 $setup tap_z0 rails] \
        {*}[luzar::band_lines $code $setup] \
        {echo "deck_end = 1"} .endc .end {}
    return [join $lines \n]
}

# FUNCTION AFTER THE PASS
# Levels of VIN about the tap in mV, or a rail, each held for a window with
# OUT strobed at its end. A ramp starts on the far side of the tap and
# crosses it slowly. These windows run at HYST 0, and their 3 mV steps lie
# inside the band of HYST 3.
proc luzar::function_plan {} {
    return {
        {step -10 0} {step 10 1} {step -10 0} {step 3 1} {step -3 0}
        {step 10 1} {step 3 1} {step -3 0} {ramp 20 1} {ramp -20 0}
        {ground 0 0} {supply 0 1} {step -10 0} {supply 0 1} {step 3 1}
    }
}

# Windows at HYST 3 after them, with shorter holds: a level well below the band,
# then noisy ramps up and down across it, each of which must give exactly one
# OUT edge.
proc luzar::hysteresis_plan {} {
    return {{step -20 0} {noisy 20 1} {noisy -20 0}}
}

# SEEDED NOISE
# Unit normal samples by the Box-Muller method from a 64-bit linear congruential
# generator of their own, so that a seed gives the same samples on every run
# whatever else draws from rand().
proc luzar::normal_samples {seed count} {
    set mask 0xFFFFFFFFFFFFFFFF
    set state [expr {$seed & $mask}]
    set samples {}
    while {[llength $samples] < $count} {
        set state [expr {(6364136223846793005 * $state + 1442695040888963407) & $mask}]
        set first [expr {(($state >> 11) + 1) / double(1 << 53)}]
        set state [expr {(6364136223846793005 * $state + 1442695040888963407) & $mask}]
        set second [expr {($state >> 11) / double(1 << 53)}]
        set radius [expr {sqrt(-2.0 * log($first))}]
        set angle [expr {2.0 * acos(-1) * $second}]
        lappend samples [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $samples 0 [expr {$count - 1}]]
}

# The same samples less their mean and scaled to an rms of exactly 1, because a
# few hundred draws would miss it by several percent.
proc luzar::unit_noise {seed count} {
    set samples [luzar::normal_samples $seed $count]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set squares 0.0
    foreach sample $samples {
        set squares [expr {$squares + ($sample - $mean) ** 2}]
    }
    set rms [expr {sqrt($squares / $count)}]
    return [lmap sample $samples {expr {($sample - $mean) / $rms}}]
}

proc luzar::function_windows {vdd tap_volts} {
    variable noise_seed
    variable noise_mv
    variable noise_step_us
    set ramp 30.0
    set noisy_ramp 20.0
    set noisy_points [expr {int(round($noisy_ramp / $noise_step_us)) + 1}]
    set plans [list 0 5.0 [luzar::function_plan] 3 2.0 [luzar::hysteresis_plan]]
    set noisy 0
    foreach {hyst hold plan} $plans {
        incr noisy [llength [lsearch -all -index 0 $plan noisy]]
    }
    set noise [luzar::unit_noise $noise_seed [expr {$noisy * $noisy_points}]]

    set time [expr {[luzar::done_read_us] + 1.0}]
    set windows {}
    foreach {hyst hold plan} $plans {
        foreach entry $plan {
            lassign $entry kind millivolts expected
            set length $hold
            set window [dict create kind $kind millivolts $millivolts hyst $hyst]
            switch -- $kind {
                step {
                    set points [list $time [expr {$tap_volts + $millivolts * 1e-3}]]
                }
                ramp {
                    set points [list \
                        $time [expr {$tap_volts - $millivolts * 1e-3}] \
                        [expr {$time + $ramp}] [expr {$tap_volts + $millivolts * 1e-3}]]
                    set length [expr {$ramp + $hold}]
                }
                noisy {
                    set points {}
                    for {set k 0} {$k < $noisy_points} {incr k} {
                        set fraction [expr {double($k) / ($noisy_points - 1)}]
                        set level [expr {$tap_volts + (2.0 * $fraction - 1.0) * $millivolts * 1e-3}]
                        lappend points [expr {$time + $k * $noise_step_us}] \
                            [expr {$level + $noise_mv * 1e-3 * [lindex $noise 0]}]
                        set noise [lrange $noise 1 end]
                    }
                    lappend points [expr {$time + $noisy_ramp + $noise_step_us}] \
                        [expr {$tap_volts + $millivolts * 1e-3}]
                    set length [expr {$noisy_ramp + $hold}]
                    dict set window edges 1
                }
                ground {
                    set points [list $time 0.0]
                }
                supply {
                    set points [list $time $vdd]
                }
            }
            lappend windows [dict merge $window [dict create \
                from $time to [expr {$time + $length}] points $points expected $expected]]
            set time [expr {$time + $length}]
        }
    }
    return $windows
}

# HYST pins: 3 through the pass, then the setting of each window from its start.
# The first change comes half a microsecond before the first window, after DONE.
proc luzar::function_hyst_plan {windows} {
    set plan {0 3}
    set setting 3
    foreach window $windows {
        set next [dict get $window hyst]
        if {$next != $setting} {
            set time [dict get $window from]
            if {$window eq [lindex $windows 0]} {
                set time [expr {$time - 0.5}]
            }
            lappend plan $time $next
            set setting $next
        }
    }
    return $plan
}

# Times at which the HYS lines into the analog macro are read, with the setting
# that they must show: off while CAL is high whatever the pins, the pins' 3 at
# DONE, then the first window at each setting.
proc luzar::hys_checks {windows} {
    set checks [list pass [luzar::sign_read_us] 0 done [luzar::done_read_us] 3]
    set seen {}
    foreach window $windows {
        set hyst [dict get $window hyst]
        if {$hyst ni $seen} {
            lappend checks hyst$hyst [expr {[dict get $window to] - 0.5}] $hyst
            lappend seen $hyst
        }
    }
    return $checks
}

proc luzar::hys_measures {windows} {
    set lines {}
    foreach {name time setting} [luzar::hys_checks $windows] {
        foreach k {0 1 2} {
            lappend lines [format "meas tran hys%d_%s find v(xdut.hys%d) at=%.4fu" $k $name $k $time]
        }
    }
    return [join $lines \n]
}

# Each new level is reached by a 10 ns edge from the level before it.
proc luzar::function_source {windows tap_volts} {
    set level [expr {$tap_volts - 0.010}]
    set pwl [list 0 [format %.6f $level]]
    foreach window $windows {
        set first 1
        foreach {time volts} [dict get $window points] {
            if {$first} {
                lappend pwl [format %.4fu $time] [format %.6f $level]
                set time [expr {$time + 0.01}]
                set first 0
            }
            lappend pwl [format %.4fu $time] [format %.6f $volts]
            set level $volts
        }
    }
    return "vsig sig 0 pwl([join $pwl { }])"
}

proc luzar::function_deck {setup title windows} {
    set tap [dict get $setup tap]
    set tap_volts [luzar::tap_volts [dict get $setup vref] $tap]
    set stop [format %.4fu [expr {[dict get [lindex $windows end] to] + 0.5}]]
    return [join [list \
        $title \
        [luzar::includes $setup {netlist/luzar_analog.spice netlist/luzar.spice}] \
        {} {* DEVICE UNDER TEST} [luzar::macro_instance] \
        {} [luzar::bench_elements] \
        [luzar::function_source $windows $tap_volts] \
        {} [luzar::logic_pins $tap [luzar::function_hyst_plan $windows]] \
        {} .control \
        "tran 10n $stop" \
        [luzar::pass_measures] \
        [luzar::hys_measures $windows] \
        {wrdata out_wave.txt v(out)} \
        {echo "deck_end = 1"} \
        .endc \
        .end {}] \n]
}
