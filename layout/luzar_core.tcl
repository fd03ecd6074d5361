source [file join [file dirname [info script]] luzar_draw.tcl]

load luzar_core -silent

# FLOORPLAN
# Columns, west to east: DAC units, switches and inverters, track bank, sign switches, n1 and n2,
# pair over mirror, tail row over M7.
# The unit pitch of 2.2 um keeps each tie stripe's pSD 0.3 um from the next gate (pSD.j).
set array_x 2.35                              ;# left contacts of the DAC units, so the cell starts at x = 0
set array_right [expr {$array_x + 40.38}]
set array_y 2.2
set array_pitch 2.2
set array_top [expr {$array_y + 54 * $array_pitch}]
set switch_x [expr {$array_right + 7.0}]
set switch_y [expr {$array_y + 4.5 * $array_pitch}]   ;# lowest switch row, above the sign switches
set bank_x [expr {$switch_x + 2.65}]
# sum, half_sum and hsum reach n1 or n2 through the sign switches, so each keeps a free slot on both sides.
# The sign switches' gate lines come last, next to them.
set bank_nets {sum - half_sum - hsum - TRIM0 trim0_b TRIM1 trim1_b TRIM2 trim2_b TRIM3 trim3_b TRIM4 trim4_b
    HALF half_b HYS0 hys0_b HYS1 hys1_b HYS2 hys2_b out_high_b out_low out_high TRIM5 trim5_b}
set sign_x [expr {$bank_x + 0.6 * [llength $bank_nets] + 0.9}]
set n1_x [expr {$sign_x + 2.5}]
set n2_x [expr {$n1_x + 3.0}]                 ;# 2.7 um apart, so n1 and n2 share little sidewall
set comparator_x [expr {$n2_x + 2.65}]        ;# keeps n1 and n2 over 3 um from inp and inm
set tail_x [expr {$comparator_x + 6.8}]
set load_x [expr {$comparator_x + 15.96}]
set mirror_l 12                               ;# mirror finger length, as in luzar_comp
set m6_y 2.6
set mirror_y 5.6                              ;# lowest mirror row
set pair_y 29.0                               ;# lowest pair finger
set tail_top [expr {$array_top + 1.0}]
set load_top 40.0
set top_route_y [expr {$array_top + 2.8}]
set top_rail_y [expr {$array_top + 3.6}]

set x [expr {$array_right + 1.2}]
foreach net {group0 group1 group2 group3 group4 half_drain hgroup0 hgroup1 hgroup2} {
    track $net $x
    set x [expr {$x + 0.6}]
}
track half_tail [expr {$array_x - 2.2}]
track reference_gate [expr {$array_x + 20.19}]

set x $bank_x
foreach net $bank_nets {
    if {$net ne "-"} {
        track $net $x
    }
    set x [expr {$x + 0.6}]
}

# n2 sits innermost, so M6's gate reaches it on Metal3 without crossing n1
track n1 $n1_x
track n2 $n2_x
set n_outer [expr {$track_x(n1) - 0.15}]

# inp and inm keep to the source half of the gate, away from the drains
track INP [expr {$comparator_x + 1.24}]
track INM [expr {$comparator_x + 1.94}]
set mirror_tab 0.9                            ;# mirror gate contacts, east of the drain contacts
track mirror_gate [expr {$comparator_x + $mirror_tab}]
track cs [expr {$comparator_x + 4.6}]
track reference [expr {$comparator_x + 5.8}]
track o2 [expr {$comparator_x + 14.5}]
track VBP [expr {$tail_x + 4.19}]
track VBP2 [expr {$load_x + 4.19}]

# RAILS
set vss_west [expr {$array_x - 1.6}]
set mirror_rail [expr {$comparator_x + 12.93}]
set vdd_switch [expr {$switch_x + 1.55}]
set vdd_east [expr {$tail_x + 8.93}]
set load_rail [expr {$load_x + 8.93}]

rect m1 $vss_west 0 [expr {$mirror_rail + 0.8}] 1.0
tie p [expr {$vss_west + 0.35}] 0.35 [expr {$mirror_rail + 0.55}] 0.65
rect m1 $vss_west 0 [expr {$vss_west + 1.0}] [expr {$array_top + 1.6}]
tie p [expr {$vss_west + 0.35}] 0.35 [expr {$vss_west + 0.65}] [expr {$array_top + 1.5}]
rect m1 $mirror_rail 0 [expr {$mirror_rail + 0.8}] [expr {$mirror_y + 17.85}]
tie p [expr {$mirror_rail + 0.25}] 0.35 [expr {$mirror_rail + 0.55}] [expr {$mirror_y + 17.83}]
pin VSS m1 [expr {$vss_west + 0.15}] 50.0

rect m1 [expr {$switch_x - 1.13}] $top_rail_y [expr {$vdd_east + 1.0}] [expr {$top_rail_y + 1.0}]
rect m1 $vdd_switch [expr {$switch_y - 1.0}] [expr {$vdd_switch + 0.5}] [expr {$top_rail_y + 1.0}]
rect m1 $vdd_east [expr {$load_top + 3.3}] [expr {$vdd_east + 1.0}] [expr {$top_rail_y + 1.0}]
rect m1 $load_rail [expr {$load_top - 34.0}] [expr {$load_rail + 1.0}] [expr {$load_top + 3.9}]
rect m1 $vdd_east [expr {$load_top + 3.3}] [expr {$load_rail + 1.0}] [expr {$load_top + 3.9}]
pin VDD m1 [expr {$vdd_east + 0.5}] [expr {$top_rail_y + 0.5}]

# DAC UNIT ARRAY
# Common-centroid sequence, bottom to top, symmetric about the single MU0 unit:
#   X X X H 4 3 c 4 2 4 3 a 4 1 4 3 b 4 2 4 3 c 4 D D D D 0 D D D D 4 c 3 4 2 4 b 3 4 1 4 a 3 4 2 4 c 3 4 H X X X
# (digit: unit of that MU group, a b c: unit of hysteresis group MY0, MY1, MY2, D: reference diode MD,
# H: one half of the half unit, X: dummy MX)
# Every hysteresis unit sits next to a group 3 unit, on the centre side. The hysteresis groups are then about as
# far from the centre as group 3, whose codes set the step that the width is measured in.
set sequence {X X X H 4 3 c 4 2 4 3 a 4 1 4 3 b 4 2 4 3 c 4 D D D D 0 D D D D 4 c 3 4 2 4 b 3 4 1 4 a 3 4 2 4 c 3 4 H X X X}
array set count {X 0 D 0 H 0 0 0 1 0 2 0 3 0 4 0 a 0 b 0 c 0}
array set hysteresis_group {a 0 b 1 c 2}
set y $array_y
foreach symbol $sequence {
    set number [incr count($symbol)]
    switch $symbol {
        X { set name MX$number }
        D { set name MD$number }
        H { set name MH$number }
        a - b - c { set name MY$hysteresis_group($symbol)_$number }
        default { set name MU${symbol}_$number }
    }
    device $name nmos 1 40 $array_x $y
    gate_to_track $name reference_gate

    if {$symbol eq "H"} {
        jumper half_tail $array_x $y
    } else {
        rect m1 $vss_west [expr {$y - 0.15}] $array_x [expr {$y + 0.15}]
    }

    switch $symbol {
        X {
            # Drain to source
            rect m1 $array_x [expr {$y - 0.15}] $array_right [expr {$y + 0.15}]
        }
        D {
            # Drain to its own gate strip
            rect m2 [expr {$array_right - 0.5}] [expr {$y + 0.3}] [expr {$array_right + 0.1}] [expr {$y + 0.865}]
        }
        H {
            if {$number == 1} {
                # MH1's source returns to VSS through the tie stripe below it
                rect m1 $array_right [expr {$y - 0.15}] [expr {$array_right + 0.75}] [expr {$y + 0.15}]
                rect m1 [expr {$array_right + 0.45}] [expr {$y - 1.0}] [expr {$array_right + 0.75}] [expr {$y + 0.15}]
            } else {
                jumper half_drain $array_right $y
            }
        }
        a - b - c { jumper hgroup$hysteresis_group($symbol) $array_right $y }
        default { jumper group$symbol $array_right $y }
    }

    tie p [expr {$vss_west + 0.35}] [expr {$y + 1.03}] [expr {$array_right + 0.75}] [expr {$y + 1.33}]
    rect m1 $vss_west [expr {$y + 1.05}] [expr {$array_right + 0.9}] [expr {$y + 1.31}]
    set y [expr {$y + $array_pitch}]
}
lappend track_y(reference_gate) $top_route_y

# GROUP SWITCHES
# These rows sit halfway between unit rows, so their jumpers into the array's channel
# never meet a unit's jumper. The switches to sum, half_sum and hsum come first, next to the sign switches,
# to keep those three lines short.
set y $switch_y
foreach {name west east gate} {
        MON0 group0 sum TRIM0  MON1 group1 sum TRIM1  MON2 group2 sum TRIM2  MON3 group3 sum TRIM3
        MON4 group4 sum TRIM4  MHON half_drain half_sum HALF
        MYON0 hgroup0 hsum HYS0  MYON1 hgroup1 hsum HYS1  MYON2 hgroup2 hsum HYS2
        MOFF0 group0 VDD trim0_b  MOFF1 group1 VDD trim1_b  MOFF2 group2 VDD trim2_b  MOFF3 group3 VDD trim3_b
        MOFF4 group4 VDD trim4_b  MHOFF half_drain VDD half_b
        MYOFF0 hgroup0 VDD hys0_b  MYOFF1 hgroup1 VDD hys1_b  MYOFF2 hgroup2 VDD hys2_b} {
    device $name nmos 0.5 0.3 $switch_x $y
    jumper $west [ear $name west] $y
    small_gate $name $gate
    if {$east eq "VDD"} {
        rail_stub $name [expr {$vdd_switch + 0.05}]
    } else {
        jumper $east [ear $name east] $y
    }
    set y [expr {$y + $array_pitch}]
}
set inverter_y $y

# HSUM TIE
# Below the lowest switch row, on the inverters' substrate stripe, so that its jumper to hsum stays short and
# lands within hsum's present track
set y [expr {$switch_y - 1.8}]
device MYTIE nmos 0.5 0.3 $switch_x $y
rect m1 [expr {$switch_x - 1.13}] [expr {$y - 0.15}] [expr {[left MYTIE] - 0.13}] [expr {$y + 0.15}]
small_gate MYTIE hys0_b
jumper hsum [ear MYTIE east] $y

# SIGN SWITCHES
# Right beside n1 and n2, so that their straps to n1 and n2 stay short. They sit below the lowest switch row,
# where their jumpers west into the bank meet no switch or inverter jumper. The two switches on one source
# sit together, so that the jumpers of different sources run beside each other only twice.
set y [expr {$array_y - 0.2}]
foreach {name source drain gate} {
        MYSIGNP hsum n2 out_low  MYSIGNN hsum n1 out_high  MSIGNP sum n2 TRIM5  MSIGNN sum n1 trim5_b
        MHSIGNN half_sum n2 trim5_b  MHSIGNP half_sum n1 TRIM5} {
    device $name nmos 0.5 0.3 $sign_x $y
    jumper $source [ear $name west] $y
    small_gate $name $gate
    jumper $drain [ear $name east] $y
    set y [expr {$y + 1.5}]
}

# LEVELS OF OUT
# The break-before-make levels that drive the sign pair sit above the sign switches. The output buffer's
# 0.15/4 um PMOS drives OUT, and every fF on OUT adds about 0.5 ns to the rising delay (schematic, tt, tap 0.2 V),
# so the four gates on OUT take consecutive rows and land straight on one short track, with no jumper.
# The column starts 0.9 um west of the sign switches, so that the 2 um gates end clear of n1. out_high_b
# takes a track in the bank, because a track beside OUT's would couple 0.26 fF of it into n1.
set level_x [expr {$sign_x - 0.9}]
set stripe_x [expr {$level_x - 1.15}]
track OUT [expr {$level_x + 0.255}]

# A via 2 over a gate's via 1, with Metal2 enough for M2.d
proc out_gate {y} {
    set x $::track_x(OUT)
    land OUT $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# The 2 um gates of the 0.15 um devices take their via at the west end of the kit's contact strip
proc long_gate {name} {
    set x $::track_x(OUT)
    set y [row_y $name]
    rect m1 [expr {$x - 0.15}] [expr {$y + 0.29}] [expr {$x + 0.15}] [expr {$y + 0.85}]
    via 1 $x [expr {$y + 0.70}]
    return [expr {$y + 0.70}]
}

# Bottom to top, each with the rise to the next row. Both levels are NORs with hys0_b. The enables sit above the
# rows on OUT, so OUT's track keeps its length. A level's PMOS leaves its drain (-) to the series node, and the
# enable above it is turned round, with the level on its west contact.
set levels {
    MIN_out_high    nmos 0.3  0.13 out_high_b out_high   1.3
    MIN_out_high_b  nmos 0.15 2    OUT        out_high_b 1.6
    MIN_out_low     nmos 1    0.13 OUT        out_low    1.6
    MIP_out_low     pmos 0.15 2    OUT        -          2.1
    MIP_out_high_b  pmos 2    0.13 OUT        out_high_b 2.1
    MIP_out_high    pmos 0.5  0.13 out_high_b -          2.1
    MIP_out_high_en pmos 0.5  0.13 hys0_b     out_high   2.1
    MIP_out_low_en  pmos 0.5  0.13 hys0_b     out_low    1.85
    MIN_out_high_en nmos 0.3  0.13 hys0_b     out_high   1.3
    MIN_out_low_en  nmos 0.3  0.13 hys0_b     out_low    0
}
foreach {name type w l gate drain rise} $levels {
    device $name $type $w $l $level_x $y drain bare source bare
    if {[string match MIP_*_en $name]} {
        jumper $drain [ear $name west] $y
    } else {
        rect m1 [expr {$stripe_x + 0.02}] [expr {$y - 0.15}] [expr {[left $name] - 0.13}] [expr {$y + 0.15}]
        if {$drain ne "-"} {
            jumper $drain [ear $name east] $y
        }
    }
    if {$gate ne "OUT"} {
        small_gate $name $gate
    } elseif {$w < 0.3} {
        out_gate [long_gate $name]
    } else {
        out_gate [gate_y $name]
    }
    set y [expr {$y + $rise}]
}

# Series nodes on Metal1 east of the column. The riser keeps 0.25 um from the kit's contact Metal1 (M1.b).
foreach {lower upper} {MIP_out_low MIP_out_low_en MIP_out_high MIP_out_high_en} {
    set x [expr {[right $lower] + 0.55}]
    rect m1 [expr {[right $lower] + 0.13}] [expr {[row_y $lower] - 0.15}] $x [expr {[row_y $lower] + 0.15}]
    strap m1 $x [row_y $lower] $x [row_y $upper]
    rect m1 [expr {[right $upper] + 0.13}] [expr {[row_y $upper] - 0.15}] $x [expr {[row_y $upper] + 0.15}]
}

# NMOS sources on substrate tie stripes below and above the well, PMOS sources on a well tie stripe
set well_y [expr {[row_y MIN_out_low] + 0.95}]
set well_top [expr {[row_y MIP_out_low_en] + 1.2}]
tie p $stripe_x 0.35 [expr {$stripe_x + 0.3}] [expr {[row_y MIN_out_low] + 0.5}]
rect nwell [expr {$stripe_x - 0.3}] $well_y [expr {$level_x + 2.95}] $well_top
tie n $stripe_x [expr {$well_y + 0.35}] [expr {$stripe_x + 0.3}] [expr {$well_top - 0.4}]
tie p $stripe_x [expr {$well_top + 0.45}] [expr {$stripe_x + 0.3}] [expr {[row_y MIN_out_low_en] + 0.5}]

# The upper stripe takes VSS from the lower one on Metal1 west of the well
set spine_x [expr {$stripe_x - 0.6}]
strap m1 $spine_x [row_y MIN_out_low] $spine_x [row_y MIN_out_low_en]
foreach name {MIN_out_low MIN_out_low_en} {
    rect m1 $spine_x [expr {[row_y $name] - 0.15}] [expr {$stripe_x + 0.28}] [expr {[row_y $name] + 0.15}]
}

# The well takes VDD from the switch column's rail, above the third switch row and between the jumpers
# of MIP_out_high_b and MIP_out_high
set vdd_y [expr {$switch_y + 2 * $array_pitch + 1.65}]
via 1 [expr {$stripe_x + 0.15}] $vdd_y
via 1 [expr {$vdd_switch + 0.25}] $vdd_y
strap m2 [expr {$vdd_switch + 0.25}] $vdd_y [expr {$stripe_x + 0.15}] $vdd_y

# LOCAL INVERTERS
# NMOS halves beside a substrate tie stripe, PMOS halves in a well of their own above them
set inputs {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2}
set rows_height [expr {1.5 * ([llength $inputs] - 1)}]
set stripe_x [expr {$switch_x - 1.15}]
set y [expr {$inverter_y + 0.4}]
tie p $stripe_x 0.35 [expr {$stripe_x + 0.3}] [expr {$y + $rows_height + 1.0}]

# Each line's antenna diode sits under its PMOS gate strap, east of the VDD rail, in the PMOS well stretched
# east over both diode columns. Neighbouring rows are closer than the diode's n+ ring, so the diodes alternate
# between two columns.
set diode_columns [list [expr {$vdd_switch + 1.5}] [expr {$vdd_switch + 3.22}]]
foreach type {nmos pmos} w {0.3 0.5} prefix {MIN MIP} {
    if {$type eq "pmos"} {
        set y [expr {$y + 2.2}]
        tie n $stripe_x [expr {$y - 1.0}] [expr {$stripe_x + 0.3}] [expr {$y + $rows_height + 0.8}]
        rect m1 [expr {$stripe_x + 0.02}] [expr {$y + $rows_height + 0.5}] [expr {$stripe_x + 0.28}] $top_rail_y
        rect nwell [expr {$stripe_x - 0.3}] [expr {$y - 1.7}] [expr {[lindex $diode_columns 1] + 1.05}] \
            [expr {$y + $rows_height + 1.75}]
    }
    foreach input $inputs {
        set name ${prefix}_[string tolower $input]
        device $name $type $w 0.13 $switch_x $y
        rect m1 [expr {$stripe_x + 0.02}] [expr {$y - 0.15}] [expr {[left $name] - 0.13}] [expr {$y + 0.15}]
        small_gate $name $input
        jumper [string tolower $input]_b [ear $name east] $y
        if {$type eq "pmos"} {
            set diode_x [lindex $diode_columns 0]
            set diode_y [expr {$y + $w / 2.0 + 0.40}]
            antenna_diode DA_[string tolower $input] $diode_x $diode_y   ;# smallest kit diode, Ant.b on MIN and MIP
            via 1 $diode_x $diode_y
            # Ring to the VDD rail
            rect m1 [expr {$vdd_switch + 0.25}] [expr {$diode_y - 0.15}] [expr {$diode_x - 0.6}] [expr {$diode_y + 0.15}]
            set diode_columns [lreverse $diode_columns]
        }
        set y [expr {$y + 1.5}]
    }
}
foreach net $inputs {
    track_pin $net
}

# OUT's port is at the foot of its track, where the assembly brings OUT in from below the core
set y [expr {[lindex [lsort -real $track_y(OUT)] 0] - 0.6}]
lappend track_y(OUT) $y
lappend track_pins OUT $track_x(OUT) $y

# INPUT PAIR
# Bottom to top: MDP2 M1_2 M2_2 M2_1 M1_1 MDP1 (dummy A B B A dummy), in a well tied to cs
set pair_rail [expr {$comparator_x + 2.93}]
rect nwell [expr {$comparator_x - 0.75}] [expr {$pair_y - 4.0}] [expr {$comparator_x + 4.0}] [expr {$pair_y + 44.3}]
tie n [expr {$comparator_x + 3.18}] [expr {$pair_y - 3.5}] [expr {$comparator_x + 3.48}] [expr {$pair_y + 43.5}]
rect m1 $pair_rail [expr {$pair_y - 3.5}] [expr {$pair_rail + 0.8}] [expr {$pair_y + 43.5}]
set y $pair_y
foreach {name drain gate} {MDP2 - - M1_2 n1 INP M2_2 n2 INM M2_1 n2 INM M1_1 n1 INP MDP1 - -} {
    device $name pmos 7 2 $comparator_x $y drain bare
    rail_stub $name $pair_rail
    if {$drain eq "-"} {
        dummy_plate $name
    } else {
        # Strap near the finger's lower end, so that n1 and n2 stop short of the top fingers' middles
        set strap_y [expr {$y - 2.8}]
        rect m2 $n_outer [expr {$strap_y - 0.15}] [expr {[left $name] + 0.1}] [expr {$strap_y + 0.15}]
        via 1 [left $name] $strap_y
        land $drain $strap_y
        gate_to_track $name $gate
    }
    set y [expr {$y + 8.0}]
}
# Pair sources to the tail's cs line
foreach y [list [expr {$pair_y - 2.0}] [expr {$pair_y + 2.0}]] {
    via 1 [expr {$pair_rail + 0.4}] $y
    jumper cs [expr {$pair_rail + 0.4}] $y
}
# inp and inm run the full height of the pair, mirror images of each other
foreach net {INP INM} {
    lappend track_y($net) [gate_y M1_2] [gate_y M1_1]
    track_pin $net
}

# MIRROR AND SECOND STAGE
# Bottom to top: M6, MDN2 M3_2 M4_2 M4_1 M3_1 MDN1 (dummy A B B A dummy). The mirror rows are tied by the
# stripe along their sources and by stripes below MDN2 and above MDN1. A stripe between two rows would sit
# beside the poly of both gates and add about 3 fF to n1.
device M6 nmos 1.6 2 $comparator_x $m6_y
rect m1 [expr {$comparator_x - 0.15}] 1.0 [expr {$comparator_x + 0.15}] $m6_y
jumper o2 [right M6] $m6_y
via 2 [gate_x M6] [gate_y M6]
strap m3 [gate_x M6] [gate_y M6] $track_x(n2) [gate_y M6]
lappend track_y(n2) [gate_y M6]
tie p [expr {$comparator_x - 0.3}] [expr {$m6_y + 1.33}] [expr {$mirror_rail + 0.55}] [expr {$m6_y + 1.63}]

# Each gate has one contact near its drain end, under the mirror's gate track, instead of a full-length strip.
# The dummies get the same contact under their plates.
set y $mirror_y
foreach {name drain} {MDN2 - M3_2 n1 M4_2 n2 M4_1 n2 M3_1 n1 MDN1 -} {
    device $name nmos 2 $mirror_l $comparator_x $y gate tab drain bare
    rail_stub $name $mirror_rail
    if {$drain eq "-"} {
        gate_tab $name $mirror_tab 0
        dummy_plate $name
    } else {
        gate_tab $name $mirror_tab
        rect m2 $n_outer [expr {$y - 0.15}] [expr {[left $name] + 0.1}] [expr {$y + 0.15}]
        via 1 [left $name] $y
        land $drain $y
        gate_to_track $name mirror_gate
        if {$drain eq "n1"} {
            # Diode: drain to its own gate contact
            rect m2 [expr {[left $name] - 0.15}] $y [expr {[left $name] + 0.15}] [expr {[gate_y $name] + 0.15}]
            rect m2 [expr {[left $name] - 0.15}] [expr {[gate_y $name] - 0.15}] [expr {$track_x(mirror_gate) + 0.15}] \
                [expr {[gate_y $name] + 0.15}]
        }
    }
    set y [expr {$y + 3.2}]
}
set y [row_y MDN1]
tie p [expr {$comparator_x - 0.3}] [expr {$y + 1.53}] [expr {$mirror_rail + 0.55}] [expr {$y + 1.83}]

# TAIL ROW
# Top to bottom: MDT1, M5_1 to M5_8, MREF, M5_9 to M5_16, MDT2
rect nwell [expr {$tail_x - 0.76}] [expr {$tail_top - 55.5}] [expr {$vdd_east + 1.5}] [expr {$tail_top + 1.6}]
tie n [expr {$vdd_east + 0.35}] [expr {$tail_top - 55.0}] [expr {$vdd_east + 0.65}] [expr {$tail_top + 1.0}]
set y $tail_top
foreach name {MDT1 M5_1 M5_2 M5_3 M5_4 M5_5 M5_6 M5_7 M5_8 MREF
        M5_9 M5_10 M5_11 M5_12 M5_13 M5_14 M5_15 M5_16 MDT2} {
    device $name pmos 2 8 $tail_x $y
    rail_stub $name $vdd_east
    switch -glob $name {
        MDT* { dummy_plate $name }
        MREF { jumper reference [left $name] $y; gate_to_track $name VBP }
        default { jumper cs [left $name] $y; gate_to_track $name VBP }
    }
    set y [expr {$y - 3.0}]
}
lappend track_y(reference) $top_route_y
strap m2 $track_x(reference_gate) $top_route_y $track_x(reference) $top_route_y
via 2 $track_x(reference_gate) $top_route_y
via 2 $track_x(reference) $top_route_y
track_pin VBP

# SECOND-STAGE LOAD
# Below the tail row, so o2 never runs beside vbp
rect nwell [expr {$load_x - 0.76}] [expr {$load_top - 34.5}] [expr {$load_rail + 1.5}] [expr {$load_top + 1.8}]
tie n [expr {$load_rail + 0.35}] [expr {$load_top - 34.0}] [expr {$load_rail + 0.65}] [expr {$load_top + 1.0}]
set y $load_top
for {set i 1} {$i <= 12} {incr i} {
    device M7_$i pmos 2 8 $load_x $y
    rail_stub M7_$i $load_rail
    jumper o2 [left M7_$i] $y
    gate_to_track M7_$i VBP2
    set y [expr {$y - 3.0}]
}
track_pin VBP2
track_pin o2 O2

# TRACKS AND PORTS
draw_tracks
foreach {net x y} $track_pins {
    pin $net m3 $x $y
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/luzar_core.gds
quit -noprompt
