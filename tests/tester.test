package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester luzar_tester.tcl]

proc case {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return failed
}

# FIGURES
test figures-values {numbers keep their exponent and sign} -body {
    set figures [luzar::figures "a = 1.5e-03\n b_2 =  -2.5E+01 \nc = 7 at= 1e-6\nv(x) = 3"]
    list [dict get $figures a] [dict get $figures b_2] [dict get $figures c] [dict exists $figures v(x)]
} -result {0.0015 -25.0 7.0 0}

test figures-missing {a figure that was not printed fails} -body {
    fails {luzar::figure [luzar::figures "a = 1"] b} {*b is missing*}
} -result failed

test figures-twice {a figure printed twice is not taken} -body {
    fails {luzar::figure [luzar::figures "a = 1\na = 2"] a} {*printed 2 times*}
} -result failed

# LOGS
test log-pass {a complete pass log gives its code and decisions} -body {
    set pass [luzar::pass_result [luzar::check_log [case pass_ok.log] deck_end] 1.2]
    list [dict get $pass code] [dict get $pass sign] [dict get $pass vbp] [dict get $pass tap]
} -result {11 1 0.7123461 0.2000012}

test log-stuck-bit {a trim pin between the rails fails} -body {
    fails {luzar::pass_result [luzar::check_log [case pass_stuck_bit.log] deck_end] 1.2} \
        {*at neither rail*}
} -result failed

test log-truncated {a log without its end marker fails} -body {
    fails {luzar::check_log [case pass_truncated.log] deck_end} {*deck_end missing*}
} -result failed

test log-timestep {a run that reported an error fails though it went on} -body {
    fails {luzar::check_log [case pass_timestep.log] deck_end} {*timestep too small*}
} -result failed

test log-failed-meas {a failed measure fails the run} -body {
    fails {luzar::check_log [case offset_failed_meas.log] deck_end} {*failed!*}
} -result failed

test log-offset {offset in mV against the tap, both signs} -body {
    set figures [luzar::check_log [case offset_ok.log] deck_end]
    list [format %.4f [luzar::offset_mv $figures 11]] [format %.4f [luzar::offset_mv $figures 0]]
} -result {0.3125 -7.3875}

test log-missing-code {an offset at a code that was not swept fails} -body {
    fails {luzar::offset_mv [luzar::check_log [case offset_ok.log] deck_end] -3} {*trip_m3 is missing*}
} -result failed

# SAME SAMPLE IN BOTH RUNS
test sample-agrees {pass sign 1 goes with a negative offset at code 0} -body {
    set figures [luzar::check_log [case offset_ok.log] deck_end]
    luzar::check_sample [dict create sign 1 vbp 0.712346 tap 0.2] $figures
} -result {}

test sample-sign {a sign decision against the offset fails} -body {
    set figures [luzar::check_log [case offset_ok.log] deck_end]
    fails {luzar::check_sample [dict create sign 0 vbp 0.712346 tap 0.2] $figures} {*sign decision 0*}
} -result failed

test sample-sign-left-out {a sign decision against the offset passes when the sign is left out} -body {
    set figures [luzar::check_log [case offset_ok.log] deck_end]
    luzar::check_sample [dict create sign 0 vbp 0.712346 tap 0.2] $figures 0
} -result {}

test sample-lines-without-sign {another bias line fails when the sign is left out} -body {
    set figures [luzar::check_log [case offset_ok.log] deck_end]
    fails {luzar::check_sample [dict create sign 1 vbp 0.7125 tap 0.2] $figures 0} {*vbp*}
} -result failed

test sample-lines {a bias or tap line that moved between the runs fails} -body {
    set figures [luzar::check_log [case offset_ok.log] deck_end]
    list [fails {luzar::check_sample [dict create sign 1 vbp 0.7124 tap 0.2] $figures} {*vbp*}] \
        [fails {luzar::check_sample [dict create sign 1 vbp 0.712346 tap 0.19993] $figures} {*tap*}]
} -result {failed failed}

test sample-small {an offset below 1 mV proves nothing} -body {
    set figures [luzar::figures "trip_z0 = 0.2009\ntap_z0 = 0.2\nvbp_ref = 0.7\ntap_ref = 0.2"]
    list [luzar::check_sample [dict create sign 1 vbp 0.7 tap 0.2] $figures] \
        [fails {luzar::check_sample [dict create sign 1 vbp 0.7 tap 0.2] \
            [luzar::figures "trip_z0 = 0.2012\ntap_z0 = 0.2\nvbp_ref = 0.7\ntap_ref = 0.2"]} {*sign decision 1*}]
} -result {{} failed}

# CODES AND LEVELS
test code-signed {TRIM5 set is a positive code} -body {
    list [luzar::signed_code {1 1 0 1 0 1}] [luzar::signed_code {1 1 0 1 0 0}] \
        [luzar::signed_code {0 0 0 0 1 1}] [luzar::signed_code {1 1 1 1 1 0}]
} -result {11 -11 16 -31}

test code-round-trip {every code survives bits and back} -body {
    set wrong {}
    for {set code -31} {$code <= 31} {incr code} {
        if {[luzar::signed_code [luzar::code_bits $code]] != $code} {
            lappend wrong $code
        }
    }
    set wrong
} -result {}

test code-range {codes past 31 and unknown bits fail} -body {
    list [fails {luzar::code_bits 32} {*outside*}] [fails {luzar::signed_code {1 1 x 0 0 0}} {*bit 2*}] \
        [fails {luzar::signed_code {1 1 0}} {*six bits*}]
} -result {failed failed failed}

test level-rails {levels within a tenth of the supply} -body {
    list [luzar::level 1.19 1.2] [luzar::level 0.01 1.2] [fails {luzar::level 0.6 1.2} {*neither rail*}]
} -result {1 0 failed}

test tap-of-vcm {common mode to tap} -body {
    list [luzar::tap_of_vcm 0.2] [luzar::tap_of_vcm 0.4] [luzar::tap_of_vcm 0.26] \
        [luzar::tap_of_vcm 0.315] [fails {luzar::tap_of_vcm 0.1} {*no tap*}]
} -result {0 7 2 4 failed}

test tap-volts {tap voltages of the ladder} -body {
    list [format %.5f [luzar::tap_volts 0.6 0]] [format %.5f [luzar::tap_volts 0.6 7]]
} -result {0.20000 0.40000}

# SEARCH
test best-code-orders {the least absolute offset wins in either order} -body {
    set offsets {-2 1.3 -1 0.62 0 -0.08 1 -0.75 2 -1.4}
    set reversed {}
    foreach {code offset} $offsets {
        set reversed [linsert $reversed 0 $code $offset]
    }
    list [luzar::best_code $offsets] [luzar::best_code $reversed] \
        [luzar::best_code {3 -0.3 4 0.35}] [luzar::best_code {4 0.35 3 -0.3}]
} -result {0 0 3 3}

test best-code-empty {no offsets fail} -body {
    fails {luzar::best_code {}} {*no offsets*}
} -result failed

# WAVEFORMS
test wave-read {a written waveform reads back} -body {
    set wave [luzar::read_wave [file join $root tests cases out_wave_steps.txt]]
    list [expr {[llength $wave] / 2}] [format %.3f [luzar::value_at $wave 1.05e-6]]
} -result {12 0.600}

test wave-garbled {a waveform with a foreign line fails} -body {
    fails {luzar::read_wave [file join $root tests cases out_wave_garbled.txt]} {*unreadable line*}
} -result failed

test wave-missing {a missing waveform fails} -body {
    fails {luzar::read_wave [file join $root tests cases no_such_wave.txt]} {*no such file*}
} -result failed

test wave-edges {edges count only past the band, glitches through it count} -body {
    set wave [luzar::read_wave [file join $root tests cases out_wave_steps.txt]]
    list [luzar::edges $wave 1.2 0 8e-6] [luzar::edges $wave 1.2 0 4e-6] [luzar::edges $wave 1.2 5.5e-6 8e-6]
} -result {4 1 2}

test function-errors {wrong strobes and extra edges are counted} -body {
    set wave [luzar::read_wave [file join $root tests cases out_wave_steps.txt]]
    set windows [list \
        [dict create kind step millivolts 10 from 0.5 to 4.0 expected 1] \
        [dict create kind step millivolts -10 from 4.0 to 5.8 expected 1] \
        [dict create kind step millivolts -3 from 5.8 to 8.0 expected 0]]
    luzar::function_errors $wave $windows 1.2
} -result {1 2 0} -match glob -output {*wrong decision: step -10 mV*extra edges: step -3 mV, 2 edges*}

# DECKS
test decks-order {the device under test is the first instance of every deck} -body {
    set setup [dict create root $root header /h.spice netlist /n.spice tap 7 vdd 1.2 vref 0.6]
    set firsts {}
    foreach text [list [luzar::pass_deck $setup "* p"] \
            [luzar::offset_deck $setup "* o" {0 wide}] \
            [luzar::function_deck $setup "* f" [luzar::function_windows 1.2 0.4]]] {
        foreach line [split $text \n] {
            if {[regexp {^[a-zA-Z]} $line]} {
                lappend firsts [lindex $line 0]
                break
            }
        }
    }
    set firsts
} -result {xdut xdut xdut}

test decks-macro {the macro keeps its pin order and its analog instance first} -body {
    set channel [open [file join $root netlist luzar.spice] r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set pins {}
    set first {}
    foreach line [split $text \n] {
        if {[string match -nocase ".subckt luzar *" $line]} {
            set pins [lrange $line 2 end]
        } elseif {$first eq "" && [regexp {^[xa]} $line]} {
            set first [lindex $line 0]
        }
    }
    list [join $pins { }] $first
} -result [list [join {VDD VSS VIN VREF IBIAS CLK RST_N START LOAD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
    TAP0 TAP1 TAP2 HYST0 HYST1 OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DONE} { }] xanalog]

test decks-extracted-macro {a netlist that holds the macro drops its hand-written one, and keeps the core's hierarchy when it holds the core} -setup {
    set folder [makeDirectory extracted-macro]
    set extracted [file join $folder extracted.spice]
    set leaves [file join $folder leaves.spice]
    set channel [open $extracted w]
    puts $channel "* luzar_analog, extracted by Magic\n.subckt luzar_analog VDD VSS OUT\nX0 OUT VSS VSS VSS sg13_lv_nmos w=1u l=1u\n.ends"
    close $channel
    set channel [open $leaves w]
    puts $channel ".subckt luzar_core VDD VSS O2\n.ends\n* no luzar_analog here"
    close $channel
    set schematic [file join $folder schematic.spice]
    set channel [open $schematic w]
    puts $channel ".subckt luzar_core VDD VSS O2\n.ends\n.subckt luzar_analog VDD VSS OUT\nxcore VDD VSS o2 luzar_core\n.ends"
    close $channel
} -body {
    set result {}
    foreach netlist [list $extracted $leaves $schematic /no/such/netlist.spice] {
        set setup [dict create root /r header /h.spice netlist $netlist]
        set text [luzar::includes $setup {netlist/luzar_analog.spice netlist/luzar.spice}]
        lappend result [llength [split $text \n]] [luzar::core_net $setup n2]
    }
    set result
} -result {3 xdut.xcore_n2 4 xdut.xcore.n2 3 xdut.xcore.n2 4 xdut.xcore.n2}

test decks-code-lines {a code is set on the six control sources} -body {
    luzar::set_code_lines -5 1.2
} -result [list {alter v.xcontrols.vtrim0 dc=1.2} {alter v.xcontrols.vtrim1 dc=0} \
    {alter v.xcontrols.vtrim2 dc=1.2} {alter v.xcontrols.vtrim3 dc=0} \
    {alter v.xcontrols.vtrim4 dc=0} {alter v.xcontrols.vtrim5 dc=0}]

test decks-function-plan {every window of the function run is strobed in order} -body {
    set windows [luzar::function_windows 1.2 0.342857]
    set previous 0
    set ordered 1
    foreach window $windows {
        if {[dict get $window from] < $previous} {
            set ordered 0
        }
        set previous [dict get $window to]
    }
    list [llength $windows] $ordered [format %.1f [dict get [lindex $windows end] to]]
} -result {18 1 236.5}

# HYSTERESIS
test hyst-pins-setting {one setting drives both HYST pins steadily} -body {
    list [luzar::hyst_pins 3] [luzar::hyst_pins 2] [luzar::hyst_pins 0]
} -result [list {{vhyst0 hyst0 0 {vdd}} {vhyst1 hyst1 0 {vdd}}} {{vhyst0 hyst0 0 0} {vhyst1 hyst1 0 {vdd}}} \
    {{vhyst0 hyst0 0 0} {vhyst1 hyst1 0 0}}]

test hyst-pins-plan {a plan of settings gives edges of 10 ns where a pin changes} -body {
    list [luzar::hyst_pins {0 3 60.5 0 190 1}] [luzar::hyst_pins {0 1 50 3}]
} -result [list [list {vhyst0 hyst0 0 pwl(0 {vdd} 60.5u {vdd} 60.51u 0 190u 0 190.01u {vdd})} \
    {vhyst1 hyst1 0 pwl(0 {vdd} 60.5u {vdd} 60.51u 0)}] \
    [list {vhyst0 hyst0 0 {vdd}} {vhyst1 hyst1 0 pwl(0 0 50u 0 50.01u {vdd})}]]

test hyst-pins-wrong {a setting past 3, a plan that runs back and an odd plan fail} -body {
    list [fails {luzar::hyst_pins 4} {*outside 0 to 3*}] \
        [fails {luzar::hyst_pins {0 3 50 0 40 3}} {*forward*}] \
        [fails {luzar::hyst_pins {0 3 50}} {*pairs*}]
} -result {failed failed failed}

test hyst-pass-deck {the pass deck takes its HYST pins, HYST 0 unless given} -body {
    set setup [dict create root $root header /h.spice netlist /n.spice tap 0 vdd 1.2 vref 0.6]
    list [lsearch -inline -all [split [luzar::pass_deck $setup "* p" 3] \n] vhyst*] \
        [lsearch -inline -all [split [luzar::pass_deck $setup "* p"] \n] vhyst*]
} -result {{{vhyst0 hyst0 0 {vdd}} {vhyst1 hyst1 0 {vdd}}} {{vhyst0 hyst0 0 0} {vhyst1 hyst1 0 0}}}

# Each trip point against the tap line at its own crossing: 205.3880 - 199.5108 and
# 193.1363 - 199.5110 mV.
test band-known {trip points, width and centre from a band log} -body {
    set band [luzar::band_figures [luzar::check_log [case centre_ok.log] deck_end]]
    lmap name {rising_mv falling_mv width_mv centre_mv} {format %.4f [dict get $band $name]}
} -result {5.8772 -6.3747 12.2519 -0.2487}

test band-other-side {a band above the tap gives a positive centre} -body {
    set band [luzar::band_figures [luzar::figures \
        "rising = 0.2071\ntap_rising = 0.2\nfalling = 0.1959\ntap_falling = 0.2001"]]
    lmap name {rising_mv falling_mv width_mv centre_mv} {format %.4f [dict get $band $name]}
} -result {7.1000 -4.2000 11.3000 1.4500}

test band-reversed {a falling trip point above the rising one fails} -body {
    fails {luzar::band_figures [luzar::figures \
        "rising = 0.1965\ntap_rising = 0.2\nfalling = 0.2035\ntap_falling = 0.2"]} {*not below*}
} -result failed

test band-missing {a band log without its last crossing fails} -body {
    set text [string map {"tap_falling         =  1.995110e-01" ""} [case centre_ok.log]]
    fails {luzar::band_figures [luzar::check_log $text deck_end]} {*tap_falling is missing*}
} -result failed

test band-sample {the band log matches a pass with sign 0, and not one with sign 1} -body {
    set figures [luzar::check_log [case centre_ok.log] deck_end]
    list [luzar::check_sample [dict create sign 0 vbp 0.77022 tap 0.1995108] $figures] \
        [fails {luzar::check_sample [dict create sign 1 vbp 0.77022 tap 0.1995108] $figures} {*sign decision 1*}]
} -result {{} failed}

# Lines of the band deck in order: HYST on for the reference lines, off for the sign
# check at code 0, then on again at the trimmed code for the coarse and fine sweeps.
test band-deck-order {HYST lines, code and thresholds of the band deck} -body {
    set setup [dict create root $root header /h.spice netlist /n.spice tap 0 vdd 1.2 vref 0.6]
    set keys {}
    foreach line [split [luzar::band_deck $setup "* b" -5] \n] {
        if {[regexp {^(alter v\.xcontrols\.vhys2 dc=\S+|alter v\.xcontrols\.vtrim0 dc=\S+|op|dc vsig \S+ \S+ \S+)$} \
                $line]} {
            lappend keys $line
        } elseif {[regexp {^meas dc (\w+) when (.*)$} $line -> name edge]} {
            lappend keys "$name $edge"
        }
    }
    set keys
} -result [list {alter v.xcontrols.vhys2 dc=1.2} op {alter v.xcontrols.vhys2 dc=0} \
    {alter v.xcontrols.vtrim0 dc=0} {dc vsig 0.16 0.24 0.0005} {trip_z0 v(out)=0.12 rise=1} \
    {alter v.xcontrols.vhys2 dc=1.2} {alter v.xcontrols.vtrim0 dc=1.2} {dc vsig 0.175 0.225 0.0005} \
    {coarse_rising v(out)=0.12 rise=1} {dc vsig 0.225 0.175 -0.0005} {coarse_falling v(out)=1.08 fall=1} \
    {dc vsig $band_low $band_high 5e-05} {rising v(out)=0.12 rise=1} \
    {dc vsig $band_high $band_low -5e-05} {falling v(out)=1.08 fall=1}]

test band-sweep-ends {a sweep ends at the rails or past its trip point} -body {
    set setup [dict create vdd 1.2]
    list [lsearch -inline [luzar::sweep_lines a 0.1 0.2 1e-3 $setup {} rails] if*] \
        [lsearch -inline [luzar::sweep_lines b 0.2 0.1 -1e-3 $setup {} past] if*] \
        [fails {luzar::sweep_lines c 0.1 0.2 1e-3 $setup {} half} {*rails or past*}]
} -result {{if a_start gt 0.12 or a_end lt 1.08} {if b_start lt 1.08 or b_end gt 1.08} failed}

# FUNCTION AT HYST 3
test noise-repeats {a seed gives the same samples every time, another seed others} -body {
    set first [luzar::normal_samples 4242 6]
    list [expr {$first eq [luzar::normal_samples 4242 6]}] \
        [expr {$first eq [luzar::normal_samples 4243 6]}] [llength $first]
} -result {1 0 6}

# 10,000 draws: mean within 0.03 and rms within 2 % of 1, and 68.3 % within one sigma to 1.5 %.
test noise-normal {the generator draws unit normal samples} -body {
    set samples [luzar::normal_samples 4242 10000]
    set sum 0.0
    set squares 0.0
    set inside 0
    foreach sample $samples {
        set sum [expr {$sum + $sample}]
        set squares [expr {$squares + $sample ** 2}]
        if {abs($sample) < 1.0} {
            incr inside
        }
    }
    list [expr {abs($sum / 10000) < 0.03}] [expr {abs(sqrt($squares / 10000) - 1.0) < 0.02}] \
        [expr {abs($inside / 10000.0 - 0.683) < 0.015}]
} -result {1 1 1}

test noise-unit {the noise on the ramps has no mean and an rms of exactly 1} -body {
    set samples [luzar::unit_noise 4242 162]
    set squares 0.0
    foreach sample $samples {
        set squares [expr {$squares + $sample ** 2}]
    }
    list [format %.9f [expr {[tcl::mathop::+ {*}$samples] / 162}]] [format %.9f [expr {sqrt($squares / 162)}]]
} -result {0.000000000 1.000000000}

# The ramps at HYST 3 cross tap 5 (0.342857 V) from 20 mV below and back in 20 us, at 81
# points 0.25 us apart and a last clean one, and their deviations from the straight ramp
# are the noise in mV.
test function-noisy-windows {windows at HYST 3 after those at HYST 0, noise of 1 mV rms} -body {
    set windows [luzar::function_windows 1.2 0.342857]
    set shape {}
    set deviations {}
    foreach window [lrange $windows 15 end] {
        set points [dict get $window points]
        lappend shape [list [dict get $window kind] [dict get $window hyst] \
            [dict exists $window edges] [expr {[llength $points] / 2}]]
        if {[dict get $window kind] ne "noisy"} {
            continue
        }
        set millivolts [dict get $window millivolts]
        foreach {time volts} [lrange $points 0 end-2] {
            set ramp [expr {0.342857 + (2.0 * ($time - [dict get $window from]) / 20.0 - 1.0) * $millivolts * 1e-3}]
            lappend deviations [expr {1000.0 * ($volts - $ramp)}]
        }
    }
    set squares 0.0
    foreach deviation $deviations {
        set squares [expr {$squares + $deviation ** 2}]
    }
    list $shape [llength $deviations] [format %.3f [expr {sqrt($squares / [llength $deviations])}]] \
        [expr {[luzar::function_source $windows 0.342857] eq \
            [luzar::function_source [luzar::function_windows 1.2 0.342857] 0.342857]}]
} -result {{{step 3 0 1} {noisy 3 1 82} {noisy 3 1 82}} 162 1.000 1}

test function-hyst-plan {HYST 3 through the pass, 0 from before the first window, 3 for the last three} -body {
    set windows [luzar::function_windows 1.2 0.342857]
    list [luzar::function_hyst_plan $windows] [luzar::hys_checks $windows]
} -result {{0 3 55.0 0 190.5 3} {pass 11.75 0 done 54.5 3 hyst0 60.0 0 hyst3 192.0 3}}

# A noisy ramp up must give one edge: two edges or none are errors, and none also
# leaves the strobe wrong. Each level is held for 0.9 us from 1 us on, the last to 10 us.
proc noisy_wave {levels} {
    set wave {0 0.0}
    set time 1.0
    foreach level $levels {
        lappend wave [expr {$time * 1e-6}] $level [expr {($time + 0.9) * 1e-6}] $level
        set time [expr {$time + 1.0}]
    }
    lappend wave 10e-6 $level
    return $wave
}

test function-exact-edges {one edge per noisy ramp is right, two or none are errors} -body {
    set windows [list [dict create kind noisy millivolts 20 from 0.5 to 8.0 expected 1 edges 1]]
    list [luzar::function_errors [noisy_wave {0 1.2}] $windows 1.2] \
        [luzar::function_errors [noisy_wave {0 1.2 0 1.2}] $windows 1.2] \
        [luzar::function_errors [noisy_wave {0 1.2 0.1 1.2 0.05 1.2}] $windows 1.2] \
        [luzar::function_errors [noisy_wave {0 0}] $windows 1.2] \
        [luzar::function_errors [noisy_wave {0 0.7 0.55 0.7 1.2}] $windows 1.2]
} -result {{0 0 0} {0 2 0} {0 4 0} {1 0 1} {0 0 0}} -output {extra edges: noisy 20 mV, 3 edges
extra edges: noisy 20 mV, 5 edges
wrong decision: noisy 20 mV strobed at 0.000 V
missing edges: noisy 20 mV, 0 of 1 edges
}

test function-hys-lines {HYS lines on the wrong side at any check are counted} -body {
    set windows [luzar::function_windows 1.2 0.342857]
    set text {}
    foreach {name time setting} [luzar::hys_checks $windows] {
        foreach k {0 1 2} {
            append text "hys${k}_$name = [expr {$setting > $k ? 1.2 : 0.0}]\n"
        }
    }
    set right [luzar::hys_errors [luzar::figures $text] $windows 1.2]
    set text [string map {"hys2_pass = 0.0" "hys2_pass = 1.2" "hys0_hyst3 = 1.2" "hys0_hyst3 = 0.0"} $text]
    list $right [luzar::hys_errors [luzar::figures $text] $windows 1.2] \
        [fails {luzar::hys_errors [luzar::figures "hys0_pass = 0"] $windows 1.2} {*hys1_pass is missing*}]
} -result {0 2 failed} -match glob -output {*wrong HYS line: hys2 at pass*wrong HYS line: hys0 at hyst3*}

# RUNS
test run-missing-setting {the procedure fails without its environment} -body {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set result [fails {luzar::setup 0} {*SIGNOFF_DIR is not set*}]
    array set ::env $saved
    set result
} -result failed

test run-settings {the trim bench takes its tap from the common mode} -body {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    array set ::env {SIGNOFF_DIR /d SIGNOFF_HEADER /h SIGNOFF_NETLIST /n SIGNOFF_VDD 1.08
        SIGNOFF_VREF 0.6 SIGNOFF_VCM 0.4}
    set result [list [dict get [luzar::setup vcm] tap] [dict get [luzar::setup 0] vdd]]
    unset ::env(SIGNOFF_VCM)
    lappend result [fails {luzar::setup vcm} {*SIGNOFF_VCM is not set*}]
    set ::env(SIGNOFF_VDD) 1.2V
    lappend result [fails {luzar::setup 0} {*not a number*}]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set result
} -result {7 1.08 failed failed}

test run-usage {an unknown bench fails} -body {
    fails {luzar::main {gain}} {*usage*}
} -result failed

test run-failed-deck {a deck whose measure fails makes the run fail} -setup {
    set dir [makeDirectory luzar_run]
} -body {
    set deck "* broken\nv1 a 0 1\nr1 a 0 1k\n.control\ndc v1 0 1 0.1\nmeas dc x when v(a)=5 rise=1\necho \"deck_end = 1\"\n.endc\n.end\n"
    fails {luzar::simulate [dict create dir $dir] broken $deck} {broken*}
} -cleanup {
    removeDirectory luzar_run
} -result failed -match glob -output {broken_seconds = *}

test run-good-deck {a deck that ends gives its figures} -setup {
    set dir [makeDirectory luzar_run]
} -body {
    set deck "* good\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"vb = \$&v(b)\"\necho \"deck_end = 1\"\n.endc\n.end\n"
    dict get [luzar::simulate [dict create dir $dir] good $deck] vb
} -cleanup {
    removeDirectory luzar_run
} -result 0.75 -match glob -output {good_seconds = *}

cleanupTests
