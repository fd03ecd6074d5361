package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] deck_harness.tcl]

set scratch [makeDirectory decks]

proc run {name bench settings} {
    deck::run [file join $::scratch $name] $bench $settings
}

# OFFSET
# The fine sweep steps 10 uV and the stand-in's OUT crosses mid-supply exactly at the trip
# point, so every offset figure is held to 5 uV. HALF asserted would move the offset by half a
# step and CAL asserted would leave no crossing, so these cases also check both levels.
set offset_figures {vos_mv range_mv range_min_mv step_mv}

test offset-known {offset, both ranges and step with the +31 side larger} -body {
    set result [run offset-known offset {stub_vos 4m stub_step_plus 0.6m stub_step_minus 0.5m}]
    deck::expect $result {
        vos_mv 4 range_mv 18.6 range_mv 15.5 range_min_mv 15.5 step_mv 0.55
    } 0.005
} -result ok

# The tap line sits 1.5 mV above its nominal 0.2 V here, and the offset is taken from it.
test offset-other-order {negative offset with the -31 side larger, tap off nominal} -body {
    set result [run offset-other-order offset {
        stub_vos -3m stub_step_plus 0.4m stub_step_minus 0.8m stub_tap_error 1.5m
    }]
    deck::expect $result {
        vos_mv -3 range_mv 12.4 range_mv 24.8 range_min_mv 12.4 step_mv 0.6
    } 0.005
} -result ok

test offset-slow-corner {offset at the slow corner's supply and bias} -body {
    set result [run offset-slow-corner offset {
        vdd 1.08 ibias 0.9e-06 stub_vos 1.5m stub_step_plus 0.7m stub_step_minus 0.7m
    }]
    deck::expect $result {
        vos_mv 1.5 range_mv 21.7 range_mv 21.7 range_min_mv 21.7 step_mv 0.7
    } 0.005
} -result ok

# A trim sign wired the wrong way still gives both ranges, so only the step's sign shows it.
test offset-sign-swapped {a trim that lowers the trip point at +31 gives a negative step} -body {
    set result [run offset-sign-swapped offset {stub_step_plus -0.5m stub_step_minus -0.5m}]
    deck::expect $result {
        vos_mv 0 range_mv 15.5 range_mv 15.5 range_min_mv 15.5 step_mv -0.5
    } 0.005
} -result ok

test offset-inverted {an inverted OUT gives no figure} -body {
    set result [run offset-inverted offset {stub_polarity -1}]
    deck::voided $result {error: coarse sweep measures failed at code 0} $offset_figures
} -result void

test offset-no-crossing {an offset beyond the sweep gives no figure} -body {
    set result [run offset-no-crossing offset {stub_vos 0.1}]
    deck::voided $result {error: coarse sweep measures failed at code 0} $offset_figures
} -result void

test offset-one-code-lost {a trip point beyond the sweep at code +31 alone gives no figure} -body {
    set result [run offset-one-code-lost offset {stub_vos 40m stub_step_plus 1m}]
    list [deck::voided $result {error: coarse sweep measures failed at code 31} $offset_figures] \
        [llength [dict get $result errors]]
} -result {void 2}

test offset-no-tap {a tap line that cannot be probed gives no figure} -body {
    set result [run offset-no-tap offset {model stub_analog_unprobed.spice}]
    deck::voided $result {error: no offset figures*} $offset_figures
} -result void

# GAIN
# The stand-in's o2 is a tanh whose steepest slope is stub_gain. The 2 uV fine step leaves
# the peak of the numerical derivative within 0.001 dB, and the tests allow 0.01 dB.
test gain-known {gain at tap 0} -body {
    set result [run gain-known gain {vcm 0.2 stub_gain 2000}]
    deck::expect $result {gain_db 66.0206} 0.01
} -result ok

# The stand-in's gain doubles from tap 0 to tap 7, so tap 0 in place of tap 7 would give 54 dB.
test gain-upper-tap {gain at tap 7 with a trip point 5 mV above it} -body {
    set result [run gain-upper-tap gain {vcm 0.4 stub_gain 500 stub_gain_slope 5 stub_vos 5m}]
    deck::expect $result {gain_db 60} 0.01
} -result ok

test gain-inverted {an o2 that rises with VIN gives no figure} -body {
    set result [run gain-inverted gain {vcm 0.2 stub_polarity -1}]
    deck::voided $result {error: coarse sweep measures failed} gain_db
} -result void

test gain-no-crossing {an offset beyond the coarse sweep gives no figure} -body {
    set result [run gain-no-crossing gain {vcm 0.2 stub_vos 50m}]
    deck::voided $result {error: coarse sweep measures failed} gain_db
} -result void

# At 40 dB the transition is wider than the fine sweep, and the run is void, not passed.
test gain-too-low {a gain too low for the fine sweep gives no figure} -body {
    set result [run gain-too-low gain {vcm 0.2 stub_gain 100}]
    deck::voided $result {error: the fine sweep does not hold*} gain_db
} -result void

test gain-no-tap {a tap line that cannot be probed gives no figure} -body {
    set result [run gain-no-tap gain {vcm 0.2 model stub_analog_unprobed.spice}]
    deck::voided $result {error: coarse sweep measures failed} gain_db
} -result void

# DELAY
# VIN slews 4 mV/ns through the tap and the stand-in's edges pass mid-supply exactly their
# delay after VIN passes its trip point. Over several corners and offsets the stand-in came
# within 0.02 ns of the sum, and the tests allow 0.1 ns.
test delay-known {slow rising edge, fast falling edge, tap 0} -body {
    set result [run delay-known delay {
        vcm 0.2 stub_delay_long 150n stub_delay_short 40n stub_rise_long 1
    }]
    deck::expect $result {tpd_ns 150 tpd_ns 40} 0.1
} -result ok

# The offset is 2 mV at tap 7 and none at tap 0. A trip point 2 mV above the tap is reached
# 0.5 ns late on the rising edge and 0.5 ns early on the falling one.
test delay-other-order {fast rising edge, slow falling edge, tap 7, 2 mV offset} -body {
    set result [run delay-other-order delay {
        vcm 0.4 stub_delay_long 210n stub_delay_short 60n stub_rise_long 0 stub_vos_slope 0.01
    }]
    deck::expect $result {tpd_ns 60.5 tpd_ns 209.5} 0.1
} -result ok

test delay-inverted {an inverted OUT gives no figure} -body {
    set result [run delay-inverted delay {vcm 0.2 stub_polarity -1}]
    deck::voided $result {error: OUT does not follow VIN*} tpd_ns
} -result void

test delay-no-crossing {an offset beyond the overdrive gives no figure} -body {
    set result [run delay-no-crossing delay {vcm 0.2 stub_vos 50m}]
    deck::voided $result {error: OUT does not follow VIN*} tpd_ns
} -result void

test delay-too-slow {an edge later than the next input step gives no figure} -body {
    set result [run delay-too-slow delay {vcm 0.2 stub_delay_long 3.5u}]
    deck::voided $result {error: OUT does not follow VIN*} tpd_ns
} -result void

test delay-no-tap {a tap line that cannot be probed gives no figure} -body {
    set result [run delay-no-tap delay {vcm 0.2 model stub_analog_unprobed.spice}]
    deck::voided $result {error: delay measures failed} tpd_ns
} -result void

# HYSTERESIS
# The stand-in's units move its trip point by k x stub_hyst_step (k = 2, 4, 8) to the side that OUT holds.
# The deck takes a trip point where OUT has left its rail by a tenth of the supply, which the stand-in's
# tanh (gain 2000) reaches 0.3296 mV short of its centre, so each width is 2k x stub_hyst_step less
# 0.6592 mV, and the centre against the +8/-8 pair is 0.3296 mV less four times the step imbalance.
# The fine sweeps leave each trip point within 2 uV, and the tests allow 0.05 (mV or %). The supply
# current at each setting is the stand-in's stub_idd_low or stub_idd_high, plus 2 uA of ladder and 1 uA of IBIAS.
set hysteresis_figures {step_mv width_1_mv width_2_mv width_3_mv width_error_pct centre_mv
    idd_1_low_ua idd_1_high_ua idd_2_low_ua idd_2_high_ua idd_3_low_ua idd_3_high_ua}

test hysteresis-known {units 10 % larger than the trim step, tap 0} -body {
    set result [run hysteresis-known hysteresis {
        vcm 0.2 stub_step_plus 1m stub_step_minus 1m stub_hyst_step 1.1m
    }]
    deck::expect $result {
        step_mv 1 width_1_mv 3.7408 width_2_mv 8.1408 width_3_mv 16.9408
        width_error_pct -6.479 width_error_pct 1.760 width_error_pct 5.880 centre_mv 0.3296
        idd_1_low_ua 7 idd_1_high_ua 9 idd_2_low_ua 7 idd_2_high_ua 9 idd_3_low_ua 7 idd_3_high_ua 9
    } 0.05
} -result ok

# Here the +8 side of the trim is larger, so the +8/-8 pair puts the zero 1.6 mV high.
test hysteresis-other-order {units smaller than the step, unequal trim sides, tap 7, offset} -body {
    set result [run hysteresis-other-order hysteresis {
        vcm 0.4 stub_step_plus 1.2m stub_step_minus 0.8m stub_hyst_step 0.95m stub_vos -2m
        stub_idd_low 7u stub_idd_high 2.5u
    }]
    deck::expect $result {
        step_mv 1 width_1_mv 3.1408 width_2_mv 6.9408 width_3_mv 14.5408
        width_error_pct -21.48 width_error_pct -13.24 width_error_pct -9.12 centre_mv -1.2704
        idd_1_low_ua 10 idd_1_high_ua 5.5 idd_2_low_ua 10 idd_2_high_ua 5.5 idd_3_low_ua 10 idd_3_high_ua 5.5
    } 0.05
} -result ok

# Units that push the trip point away from the present decision give a falling trip point above the
# rising one, so every width is negative and each error lies far below the row's -25 %.
test hysteresis-reversed {a reversed hysteresis gives no width within the row} -body {
    set result [run hysteresis-reversed hysteresis {
        vcm 0.2 stub_step_plus 1m stub_step_minus 1m stub_hyst_step 1.1m stub_hyst_sign -1
    }]
    deck::expect $result {
        step_mv 1 width_1_mv -5.0592 width_2_mv -9.4592 width_3_mv -18.2592
        width_error_pct -226.48 width_error_pct -218.24 width_error_pct -214.12 centre_mv 0.3296
        idd_1_low_ua 7 idd_1_high_ua 9 idd_2_low_ua 7 idd_2_high_ua 9 idd_3_low_ua 7 idd_3_high_ua 9
    } 0.05
} -result ok

test hysteresis-missed {a trip point beyond the sweep at HYST 3 alone gives no figure} -body {
    set result [run hysteresis-missed hysteresis {vcm 0.2 stub_hyst_step 3.5m}]
    deck::voided $result {error: measures failed in direction 1 phase 1 setting 5} $hysteresis_figures
} -result void

test hysteresis-no-supply {a supply current that is not positive gives no figure} -body {
    set result [run hysteresis-no-supply hysteresis {vcm 0.2 stub_idd_low -10u}]
    deck::voided $result {error: supply current measures failed at setting 3} $hysteresis_figures
} -result void

test hysteresis-inverted {an inverted OUT gives no figure} -body {
    set result [run hysteresis-inverted hysteresis {vcm 0.2 stub_polarity -1}]
    deck::voided $result {error: * setting 1} $hysteresis_figures
} -result void

test hysteresis-no-tap {a tap line that cannot be probed gives no figure} -body {
    set result [run hysteresis-no-tap hysteresis {vcm 0.2 model stub_analog_unprobed.spice}]
    deck::voided $result {error: no tap line*} $hysteresis_figures
} -result void

# DELAY AT HYST 3
# The trip points are taken as in the width deck, 0.3296 mV inside the stand-in's centres. The
# steps run from 10 mV below the falling one to 10 mV above the rising one in 5 ns, and the delay
# is timed from VIN passing the trip point, so each edge is its stand-in delay plus the time that
# VIN takes over 0.3296 mV: 0.06 ns at the default 0.5 mV units, 0.05 ns at 0.8 mV units.
set delay_hysteresis_figures {rising_mv falling_mv tpd_ns}

test delay-hysteresis-known {slow rising edge, fast falling edge, tap 0} -body {
    set result [run delay-hysteresis-known delay_hysteresis {
        vcm 0.2 stub_delay_long 150n stub_delay_short 40n stub_rise_long 1
    }]
    deck::expect $result {rising_mv 3.6704 falling_mv -3.6704 tpd_ns 150.06 tpd_ns 40.06} 0.1
} -result ok

test delay-hysteresis-other-order {fast rising edge, slow falling edge, tap 7, 2 mV offset} -body {
    set result [run delay-hysteresis-other-order delay_hysteresis {
        vcm 0.4 stub_delay_long 210n stub_delay_short 60n stub_rise_long 0 stub_vos 2m stub_hyst_step 0.8m
    }]
    deck::expect $result {rising_mv 8.0704 falling_mv -4.0704 tpd_ns 60.05 tpd_ns 210.05} 0.1
} -result ok

test delay-hysteresis-reversed {a reversed hysteresis gives no figure} -body {
    set result [run delay-hysteresis-reversed delay_hysteresis {vcm 0.2 stub_hyst_sign -1}]
    deck::voided $result {error: the falling trip point lies above the rising one} $delay_hysteresis_figures
} -result void

test delay-hysteresis-no-crossing {an offset beyond the sweep gives no figure} -body {
    set result [run delay-hysteresis-no-crossing delay_hysteresis {vcm 0.2 stub_vos 30m}]
    deck::voided $result {error: sweep 1 measures failed} $delay_hysteresis_figures
} -result void

test delay-hysteresis-too-slow {an edge later than the next input step gives no delay} -body {
    set result [run delay-hysteresis-too-slow delay_hysteresis {vcm 0.2 stub_delay_long 2.5u}]
    deck::voided $result {error: OUT does not follow VIN*} tpd_ns
} -result void

test delay-hysteresis-inverted {an inverted OUT gives no figure} -body {
    set result [run delay-hysteresis-inverted delay_hysteresis {vcm 0.2 stub_polarity -1}]
    deck::voided $result {error: sweep 1 measures failed} $delay_hysteresis_figures
} -result void

test delay-hysteresis-no-tap {a tap line that cannot be probed gives no figure} -body {
    set result [run delay-hysteresis-no-tap delay_hysteresis {vcm 0.2 model stub_analog_unprobed.spice}]
    deck::voided $result {error: no tap line*} $delay_hysteresis_figures
} -result void

# SUPPLY
# The stand-in draws stub_idd_low or stub_idd_high from VDD with OUT low or high, and their
# mean plus stub_idd_trip at mid-supply. VREF adds 0.6 V over stub_rladder and IBIAS adds
# ibias. The load cell draws stub_crowbar at mid-supply. Currents are held to 10 nA.
set supply_figures {idd_ua idd_trip_ua load_trip_ua}

test supply-known {both states, trip point and load, high state larger} -body {
    set result [run supply-known supply {
        stub_idd_low 4u stub_idd_high 6u stub_idd_trip 3u stub_rladder 300k stub_crowbar 5u
    }]
    deck::expect $result {idd_ua 7 idd_ua 9 idd_trip_ua 11 load_trip_ua 5} 0.01
} -result ok

test supply-other-order {fast corner bias, low state larger} -body {
    set result [run supply-other-order supply {
        vdd 1.32 ibias 1.1e-06 stub_idd_low 7u stub_idd_high 2.5u stub_idd_trip 0.5u
        stub_rladder 200k stub_crowbar 2u
    }]
    deck::expect $result {idd_ua 11.1 idd_ua 6.6 idd_trip_ua 9.35 load_trip_ua 2} 0.01
} -result ok

test supply-inverted {an inverted OUT gives no figure} -body {
    set result [run supply-inverted supply {stub_polarity -1}]
    list [deck::voided $result {error: OUT is not low*} $supply_figures] \
        [deck::voided $result {error: OUT is not high*} $supply_figures] \
        [deck::voided $result {error: no OUT crossing*} $supply_figures]
} -result {void void void}

# A current that decays with a 20 us time constant moves about 5 % between the two low-state
# windows and under 1 % between the high-state ones.
test supply-unsettled {a low-state current still settling is not printed} -body {
    set result [run supply-unsettled supply {stub_idd_drift 2u}]
    list [deck::voided $result {error: low-state current has not settled} {}] \
        [lmap {name value} [dict get $result figures] {
            if {$name ne "idd_ua"} continue
            format %.1f $value
        }]
} -result {void 9.1}

test supply-no-crossing {a trip point outside the sweep gives no trip figure} -body {
    set result [run supply-no-crossing supply {stub_vos 80m}]
    list [deck::voided $result {error: no OUT crossing in the coarse sweep} \
        {idd_trip_ua load_trip_ua}] [deck::count $result idd_ua]
} -result {void 2}

# An offset that moves 5 mV during the transient leaves VIN off the trip point found by DC.
test supply-trip-lost {an OUT that leaves the trip point gives no trip figure} -body {
    set result [run supply-trip-lost supply {stub_vos_shift 5m}]
    list [deck::voided $result {error: OUT left the trip point*} {idd_trip_ua load_trip_ua}] \
        [deck::count $result idd_ua]
} -result {void 2}

# SETTLE
# Ripple is the peak-to-peak of o2 over the last 4 us of each hold, three holds below the trip
# point and then three above, so a sine of amplitude A prints 2A. Tolerance 0.05 mV.
test settle-known {ripple below the trip point smaller than above} -body {
    set result [run settle-known settle {stub_vos 2m stub_ripple_below 2m stub_ripple_above 5m}]
    deck::expect $result {
        ripple_mv 4 ripple_mv 4 ripple_mv 4 ripple_mv 10 ripple_mv 10 ripple_mv 10
    } 0.05
} -result ok

test settle-other-order {ripple below the trip point larger than above} -body {
    set result [run settle-other-order settle {stub_vos -3m stub_ripple_below 7m stub_ripple_above 1m}]
    deck::expect $result {
        ripple_mv 14 ripple_mv 14 ripple_mv 14 ripple_mv 2 ripple_mv 2 ripple_mv 2
    } 0.05
} -result ok

test settle-quiet {a steady o2 prints no ripple} -body {
    set result [run settle-quiet settle {}]
    deck::expect $result {
        ripple_mv 0 ripple_mv 0 ripple_mv 0 ripple_mv 0 ripple_mv 0 ripple_mv 0
    } 0.05
} -result ok

test settle-inverted {an inverted OUT gives no figure} -body {
    deck::voided [run settle-inverted settle {stub_polarity -1}] "error: no OUT crossing*" {ripple_mv}
} -result void

test settle-no-crossing {a trip point outside the coarse sweep gives no figure} -body {
    deck::voided [run settle-no-crossing settle {stub_vos 80m}] "error: no OUT crossing*" {ripple_mv}
} -result void

# OUT BELOW GROUND
# A level measure starts at -1 so that a failed measure shows, and an OUT that settles a
# microvolt below ground must still count as a good run.
test offset-below-ground {an OUT low level just below ground still gives the offset} -body {
    set result [run offset-below-ground offset {stub_vos 4m stub_out_low -1u}]
    deck::expect $result {
        vos_mv 4 range_mv 15.5 range_mv 15.5 range_min_mv 15.5 step_mv 0.5
    } 0.005
} -result ok

test delay-below-ground {an OUT low level just below ground still gives the delays} -body {
    set result [run delay-below-ground delay {vcm 0.2 stub_out_low -1u}]
    deck::expect $result {tpd_ns 150 tpd_ns 40} 0.1
} -result ok

test supply-below-ground {an OUT low level just below ground still gives the currents} -body {
    set result [run supply-below-ground supply {stub_out_low -1u}]
    deck::expect $result {idd_ua 7 idd_ua 9 idd_trip_ua 11 load_trip_ua 5} 0.01
} -result ok

# CORE GAIN
# The core deck drives the core's inputs directly through its source resistors, so the same
# tanh stand-in gives the same known answers as on the macro.
test core-gain-known {gain of the core alone} -body {
    set result [run core-gain-known core_gain {vcm 0.2 stub_gain 2000}]
    deck::expect $result {gain_db 66.0206} 0.01
} -result ok

test core-gain-half {half the gain reads 6 dB lower, with an offset, at the upper tap} -body {
    set result [run core-gain-half core_gain {vcm 0.4 stub_gain 1000 stub_vos -4m}]
    deck::expect $result {gain_db 60} 0.01
} -result ok

test core-gain-inputs-swapped {a core whose o2 rises with the positive input gives no figure} -body {
    set result [run core-gain-inputs-swapped core_gain {vcm 0.2 stub_polarity -1}]
    deck::voided $result {error: coarse sweep measures failed} gain_db
} -result void

test core-gain-no-crossing {an offset beyond the coarse sweep gives no figure} -body {
    set result [run core-gain-no-crossing core_gain {vcm 0.2 stub_vos 50m}]
    deck::voided $result {error: coarse sweep measures failed} gain_db
} -result void

# HARNESS
test harness-no-include {a deck without the expected include fails} -setup {
    set folder [file join $scratch harness-no-include]
    file mkdir $folder
    set channel [open [file join $deck::root bench gain.sp] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder gain.sp] w]
    puts $channel [string map {luzar_controls.spice controls.spice} $text]
    close $channel
} -body {
    deck::write [file join $folder copy] [file join $folder gain.sp] {vcm 0.2}
} -returnCodes error -result {gain.sp has no line .include luzar_controls.spice}

test harness-garbled-figure {a figure that is not a number is a fault} -body {
    set result [deck::parse "gain_db = nan\ngain_db = 61.5\n"]
    list [dict get $result figures] [dict get $result faults]
} -result {{gain_db 61.5} {{gain_db = nan}}}

test harness-failed-measure {a failed measure fails a known answer} -body {
    set result [deck::parse "meas dc trip when v(out)=0.6 rise=1 failed!\ntpd_ns = 150\n"]
    string match "run reported:*failed!" [deck::expect $result {tpd_ns 150} 0.2]
} -result 1


# WAKE
# The stand-in's reference comes within 1 mV at tau x ln(final / 1 mV).
test wake-known {settling time of a reference with a 4 us time constant} -body {
    set result [run wake-known wake_settle {model stub_wake.spice stub_ref 0.21 stub_tau 4u}]
    deck::expect $result {wake_settle_us 21.3886 reference_v 0.21} 0.05
} -result ok

test wake-faster {a higher, faster reference settles sooner} -body {
    set result [run wake-faster wake_settle {model stub_wake.spice stub_ref 0.3 stub_tau 2u}]
    deck::expect $result {wake_settle_us 11.4076 reference_v 0.3} 0.05
} -result ok

test wake-unsettled {a reference still moving near the end gives no figure} -body {
    set result [run wake-unsettled wake_settle {model stub_wake.spice stub_ref 0.21 stub_tau 40u}]
    deck::voided $result {error: reference still moving 20 us before the end} wake_settle_us
} -result void

test wake-out-of-range {a reference far above its working level gives no figure} -body {
    set result [run wake-out-of-range wake_settle {model stub_wake.spice stub_ref 0.9 stub_tau 4u}]
    deck::voided $result {error: reference final value out of range} wake_settle_us
} -result void

# INPUT LEAKAGE
# Each input leaks through 1 GOhm to VSS and 2 GOhm to VDD: all nineteen high at 1.2 V sink 22.8 nA, and the
# eighteen low beside SEL0 source 10.8 nA; at the slow corner's 1.08 V, 20.52 and 9.72 nA.
proc leakage {name settings} {
    run $name input_leakage [dict merge {replace {../netlist/luzar_analog.spice stub_leaky_analog.spice}
        stub_to_vss 1e9 stub_to_vdd 2e9 stub_pin_sign 1} $settings]
}

test leakage-high-worst {the level that leaks more sets the figure, high here} -body {
    deck::expect [leakage leakage-high-worst {}] \
        {input_leakage_high_na 22.8 input_leakage_low_na 10.8 input_leakage_na 22.8} 0.01
} -result ok

test leakage-low-worst {the level that leaks more sets the figure, low here} -body {
    deck::expect [leakage leakage-low-worst {stub_to_vss 2e9 stub_to_vdd 1e9}] \
        {input_leakage_high_na 11.4 input_leakage_low_na 21.6 input_leakage_na 21.6} 0.01
} -result ok

test leakage-supply {the inputs swing to the corner's supply} -body {
    deck::expect [leakage leakage-supply {vdd 1.08}] \
        {input_leakage_high_na 20.52 input_leakage_low_na 9.72 input_leakage_na 20.52} 0.01
} -result ok

test leakage-none {inputs that draw nothing at either level give no figure} -body {
    deck::voided [leakage leakage-none {stub_pin_sign 0}] {error: the logic inputs draw no current*} \
        {input_leakage_high_na input_leakage_low_na input_leakage_na}
} -result void

cleanupTests
