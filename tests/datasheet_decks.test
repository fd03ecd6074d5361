package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here deck_harness.tcl]
source [file join [file dirname $here] tools datasheet_data.tcl]

set scratch [makeDirectory datasheet_decks]

proc run {name bench settings} {
    deck::run [file join $::scratch $name] $bench $settings
}

# DELAY AGAINST OVERDRIVE
# The stand-in's edges pass mid-supply exactly their delay after VIN passes its trip point,
# whatever the overdrive, and its offset is stub_vos. Delays are held to 0.1 ns.
set delay_figures {trip_offset_mv overdrive_mv tpd_rise_ns tpd_fall_ns}

test overdrive-known {slow rising edge, fast falling edge, positive offset, tap 0} -body {
    set result [run overdrive-known delay_overdrive {
        vcm 0.2 overdrive_mv 1 stub_vos 0.5m stub_delay_long 150n stub_delay_short 40n stub_rise_long 1
    }]
    deck::expect $result {trip_offset_mv 0.5 overdrive_mv 1 tpd_rise_ns 150 tpd_fall_ns 40} 0.1
} -result ok

# Below about 1 mV the stand-in itself adds a few nanoseconds, so the known answers use 1 and 2 mV.
test overdrive-other-order {fast rising edge, slow falling edge, negative offset, tap 7} -body {
    set result [run overdrive-other-order delay_overdrive {
        vcm 0.4 overdrive_mv 2 stub_vos -1m stub_delay_long 900n stub_delay_short 60n stub_rise_long 0
    }]
    deck::expect $result {trip_offset_mv -1 overdrive_mv 2 tpd_rise_ns 60 tpd_fall_ns 900} 0.1
} -result ok

test overdrive-inverted {an inverted OUT gives no figure} -body {
    set result [run overdrive-inverted delay_overdrive {vcm 0.2 overdrive_mv 1 stub_polarity -1}]
    deck::voided $result {error: no OUT crossing in the coarse sweep} $delay_figures
} -result void

# The window after each step is 2 us + 1.5 us/mV, 3.5 us at 1 mV.
test overdrive-too-slow {an edge later than its window gives no figure} -body {
    set result [run overdrive-too-slow delay_overdrive {
        vcm 0.2 overdrive_mv 1 stub_delay_long 4u stub_rise_long 1
    }]
    deck::voided $result {error: OUT does not rise within the window*} {tpd_rise_ns tpd_fall_ns}
} -result void

test overdrive-no-tap {a tap line that cannot be probed gives no figure} -body {
    set result [run overdrive-no-tap delay_overdrive {
        vcm 0.2 overdrive_mv 1 model stub_analog_unprobed.spice
    }]
    deck::voided $result {error: no OUT crossing in the coarse sweep} $delay_figures
} -result void

# SUPPLY AGAINST VIN
# As in the supply bench's tests: VREF adds 0.6 V over stub_rladder and IBIAS adds ibias, and
# stub_idd_trip and the load cell's stub_crowbar peak at mid-supply. Currents are held to
# 0.05 uA, because the sweep's 5 uV steps sample the peak near but not at mid-supply.
set sweep_figures {trip_v sweep_low_ua sweep_high_ua sweep_peak_ua sweep_load_peak_ua}

test sweep-deck-known {both ends, macro peak and load peak, high end larger} -body {
    set result [run sweep-known supply_sweep {
        stub_vos 0.3m stub_idd_low 4u stub_idd_high 6u stub_idd_trip 3u stub_rladder 300k stub_crowbar 5u
    }]
    deck::expect $result {trip_v 0.2003 sweep_low_ua 7 sweep_high_ua 9 sweep_peak_ua 11 sweep_load_peak_ua 5} 0.05
} -result ok

# The peak is the largest current of the sweep, here the low end.
test sweep-deck-other-order {fast corner bias, low end larger than the trip point} -body {
    set result [run sweep-other-order supply_sweep {
        vdd 1.32 ibias 1.1e-06 stub_idd_low 7u stub_idd_high 2.5u stub_idd_trip 0.5u
        stub_rladder 200k stub_crowbar 2u
    }]
    deck::expect $result {trip_v 0.2 sweep_low_ua 11.1 sweep_high_ua 6.6 sweep_peak_ua 11.1 sweep_load_peak_ua 2} 0.05
} -result ok

test sweep-deck-file {the written sweep reads back centred on the trip point} -body {
    set rows [datasheet::sweep_columns [file join $scratch sweep-known supply_sweep.txt] \
        {offset_mv idd_ua load_ua}]
    list [llength $rows] [format %.2f [lindex $rows 0 0]] [format %.2f [lindex $rows end 0]] \
        [format %.1f [lindex $rows 0 1]] [format %.1f [lindex $rows end 1]]
} -result {2001 -5.00 5.00 7.0 9.0}

test sweep-deck-inverted {an inverted OUT gives no figure} -body {
    set result [run sweep-inverted supply_sweep {stub_polarity -1}]
    deck::voided $result {error: no OUT crossing in the coarse sweep} $sweep_figures
} -result void

cleanupTests
