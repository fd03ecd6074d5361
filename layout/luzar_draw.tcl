# SHAPES
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# Straight line 0.3 wide, reaching 0.15 past both end points
proc strap {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc via {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m[expr {$level + 1}] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Magic puts a 0.19 um cut on a grid inside a via area, and a 0.2 um area can miss that grid and get no
# cut at all, which DRC does not see. Vias at positions read from labels are drawn 0.26 um across.
proc wide_via {level x y} {
    rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m$level [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m[expr {$level + 1}] [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

proc pin {net layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
}

# Substrate (p) or well (n) tie on the Activ rectangle given, contacted along its length
proc tie {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# One transistor from the kit's generator, gate contact on top, left contact centred at (x, y).
# Devices narrower than 1 um get no vias from the generator, whose via pads break M2.b and M2.d there.
# right and gate_y hold for devices 0.3 um wide or more. At 0.15 um the kit moves the east contact
# and the gate contact, so such devices need their own positions (see the ladder's switches).
# Options: gate tab (no gate contact, gate_tab adds one), drain bare (no via strip on the drain, which then
# takes a single via 1 where its strap lands) and source bare (the same on the kit's source, the east contact).
proc device {name type w l x y args} {
    global cells device
    set options [dict merge {gate strip drain vias source vias} $args]
    set parameters [list w $w l $l nf 1 m 1 topc [expr {[dict get $options gate] eq "strip"}] botc 0]
    if {$w < 1} {
        lappend parameters viasrc 0 viadrn 0 viagate 0
    } else {
        if {[dict get $options drain] eq "bare"} {
            lappend parameters viadrn 0
        }
        if {[dict get $options source] eq "bare"} {
            lappend parameters viasrc 0
        }
    }
    if {![info exists cells($type,$parameters)]} {
        set cells($type,$parameters) [magic::gencell_makecell sg13g2::sg13_lv_$type {*}$parameters]
    }
    getcell $cells($type,$parameters) child label D parent [snap $x]um [snap $y]um
    identify $name
    set device($name) [list $x [expr {$x + $l + 0.38}] $y $w]
}

# The kit's smallest dpantenna, 0.45 um square (0.2 um2 against the 0.16 um2 of Ant.g), centred at (x, y): p+ anode
# on the protected line, in an NWell of its own (to 1.045 um from the centre) with an n+ ring whose Metal1 (0.505 to
# 0.665 um out) must reach VDD. The kit draws the anode's Metal1 short of M1.c1, so it gets 0.05 um more on every
# side, enough for a via 1 at the centre. The kit's dantenna is not used because ngspice stalls on its model at a
# fast edge.
proc antenna_diode {name x y} {
    global cells
    if {![info exists cells(dpantenna)]} {
        set cells(dpantenna) [magic::gencell_makecell sg13g2::dpantenna w 0.45 l 0.45 vias 0]
    }
    getcell $cells(dpantenna) child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    rect m1 [expr {$x - 0.255}] [expr {$y - 0.205}] [expr {$x + 0.255}] [expr {$y + 0.205}]
}

proc left {name} { lindex $::device($name) 0 }
proc right {name} { lindex $::device($name) 1 }
proc row_y {name} { lindex $::device($name) 2 }
proc width {name} { lindex $::device($name) 3 }
proc gate_x {name} { expr {([left $name] + [right $name]) / 2.0} }
proc gate_y {name} { expr {[row_y $name] + [width $name] / 2.0 + 0.22} }

# One poly contact on a long gate, offset from the gate's west end. It stands in for the generator's contact
# strip, which runs the full length of the gate and loads the gate's net.
proc gate_tab {name offset {via 1}} {
    set x [expr {[left $name] + $offset}]
    set y [gate_y $name]
    rect poly [expr {$x - 0.15}] [expr {[row_y $name] + [width $name] / 2.0}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    if {$via} {
        via 1 $x $y
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]   ;# M2.d
    } else {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Drain, gate and source of a dummy under one Metal1 plate
proc dummy_plate {name} {
    rect m1 [expr {[left $name] - 0.15}] [expr {[row_y $name] - [width $name] / 2.0 + 0.07}] \
        [expr {[right $name] + 0.15}] [expr {[row_y $name] + [width $name] / 2.0 + 0.325}]
}

proc rail_stub {name x} {
    rect m1 [right $name] [expr {[row_y $name] - 0.15}] $x [expr {[row_y $name] + 0.15}]
}

# TRACKS
# Tracks are vertical Metal3 lines, drawn last from their lowest to their highest via
proc track {net x} {
    set ::track_x($net) $x
}

proc land {net y} {
    via 2 $::track_x($net) $y
    lappend ::track_y($net) $y
}

proc jumper {net x y} {
    strap m2 $x $y $::track_x($net) $y
    land $net $y
}

proc gate_to_track {name net} {
    land $net [gate_y $name]
}

# A port's track ends in a 0.6 um Metal3 pad whose top is at the given height
proc track_pad {net top} {
    set x $::track_x($net)
    set y [expr {$top - 0.3}]
    lappend ::track_y($net) $y
    rect m3 [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$x + 0.3}] $top
    pin $net m3 $x $y
}

proc draw_tracks {} {
    foreach net [array names ::track_y] {
        set ys [lsort -real $::track_y($net)]
        strap m3 $::track_x($net) [lindex $ys 0] $::track_x($net) [lindex $ys end]
    }
}

proc track_pin {net {text ""}} {
    set y [expr {[lindex [lsort -real $::track_y($net)] end] + 0.6}]
    lappend ::track_y($net) $y
    lappend ::track_pins [expr {$text eq "" ? $net : $text}] $::track_x($net) $y
}

# Small devices: Metal1 ears beside a contact and over the gate contact carry the vias
proc ear {name side} {
    set y [row_y $name]
    if {$side eq "west"} {
        set x [expr {[left $name] - 0.4}]
        rect m1 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {[left $name] - 0.13}] [expr {$y + 0.15}]
    } else {
        set x [expr {[right $name] + 0.4}]
        rect m1 [expr {[right $name] + 0.13}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    }
    via 1 $x $y
    return $x
}

proc small_gate {name net} {
    set x [gate_x $name]
    set y [expr {[row_y $name] + [width $name] / 2.0 + 0.40}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.26}] [expr {$x + 0.15}] [expr {$y + 0.20}]
    via 1 $x $y
    jumper $net $x $y
}

# CLASHES
# Straight lines as {net x1 y1 x2 y2}, each taken as 0.36 um wide, the width of a via pad at its ends. Two lines
# of different nets clash where they come closer than the 0.21 um spacing of Metal3 and Metal4.
proc line_clashes {lines} {
    set boxes {}
    foreach line $lines {
        lassign $line net x1 y1 x2 y2
        lappend boxes [list $net [expr {min($x1, $x2) - 0.18}] [expr {min($y1, $y2) - 0.18}] \
            [expr {max($x1, $x2) + 0.18}] [expr {max($y1, $y2) + 0.18}]]
    }
    set clashes {}
    set count [llength $boxes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $boxes $i] net_a left_a bottom_a right_a top_a
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $boxes $j] net_b left_b bottom_b right_b top_b
            set gap_x [expr {max($left_b - $right_a, $left_a - $right_b)}]
            set gap_y [expr {max($bottom_b - $top_a, $bottom_a - $top_b)}]
            if {$net_a ne $net_b && $gap_x < 0.21 && $gap_y < 0.21} {
                lappend clashes [list $net_a $net_b]
            }
        }
    }
    return $clashes
}
