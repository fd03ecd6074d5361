package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] deck_harness.tcl]

set scratch [makeDirectory outbuf]
set crowbar_figures {trip_v crowbar_ua}

# The stand-in replaces the buffer, and the kit inverter of the load gets its own stand-in.
proc run {name settings {model stub_outbuf.spice}} {
    set defaults {stub_outbuf_trip 0.6 stub_outbuf_crowbar 0.5u stub_outbuf_tilt 0}
    set replace [list ../build/xschem/luzar_outbuf.spice [list $model stub_inv.spice]]
    deck::run [file join $::scratch $name] outbuf_crowbar \
        [dict merge $defaults $settings [list replace $replace]]
}

# KNOWN ANSWERS
# The load stand-in draws stub_crowbar (5 uA) from its own supply with OUT at mid-supply, so a
# deck that fed the load from VDD would print 5.7 here.
test crowbar-known {trip level and current at mid-supply} -body {
    set result [run crowbar-known {stub_outbuf_crowbar 0.7u}]
    deck::expect $result {trip_v 0.6 crowbar_ua 0.7} 0.005
} -result ok

# The drawn inverter trips near 0.42 V. At this trip level a deck that held O2 at mid-supply
# would read 0.0008 uA.
test crowbar-low-trip {current read at a trip level far below mid-supply} -body {
    set result [run crowbar-low-trip {stub_outbuf_trip 0.35 stub_outbuf_crowbar 0.4u}]
    deck::expect $result {trip_v 0.35 crowbar_ua 0.4} 0.005
} -result ok

# The current peaks 0.1 V above the trip level at 2.7 times its value there.
test crowbar-off-peak {current read at the trip level, not at its peak} -body {
    set result [run crowbar-off-peak {stub_outbuf_crowbar 0.3u stub_outbuf_tilt 20}]
    deck::expect $result {trip_v 0.6 crowbar_ua 0.3} 0.005
} -result ok

test crowbar-slow-corner {trip level and current at the slow corner's supply} -body {
    set result [run crowbar-slow-corner {vdd 1.08 stub_outbuf_trip 0.45 stub_outbuf_crowbar 0.15u}]
    deck::expect $result {trip_v 0.45 crowbar_ua 0.15} 0.005
} -result ok

# VOID RUNS
test crowbar-stuck {an OUT that ignores O2 gives no figure} -body {
    set result [run crowbar-stuck {} stub_outbuf_stuck.spice]
    deck::voided $result {error: OUT does not fall from high to low across the sweep} $crowbar_figures
} -result void

test crowbar-reversed {current into VDD at the trip level gives no figure} -body {
    set result [run crowbar-reversed {stub_outbuf_crowbar -0.5u}]
    deck::voided $result {error: no current from VDD at the trip level} $crowbar_figures
} -result void

cleanupTests
