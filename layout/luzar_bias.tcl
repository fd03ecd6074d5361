source [file join [file dirname [info script]] luzar_draw.tcl]

load luzar_bias -silent

# FLOORPLAN
# The NMOS stack sits on the VSS rail, the two PMOS groups side by side above it in one well.
# Each group has its VDD rail on its east side, as in the core's tail row.
set vss_west 0.0
set nmos_x 1.6                                ;# left contacts of the NMOS stack
set nmos_y 2.2
set nmos_pitch 2.2                            ;# the DAC array's pitch, which keeps pSD 0.3 um from the next gate
set vbp_x 2.6                                 ;# left contacts of the vbp group
set vbp2_x [expr {$vbp_x + 11.6}]
set pmos_y 15.0                               ;# lowest PMOS row
set pmos_pitch 3.0                            ;# the tail row's pitch
set pmos_top [expr {$pmos_y + 9 * $pmos_pitch}]
set well_bottom [expr {$pmos_y - 1.5}]
set well_top [expr {$pmos_top + 2.6}]
set pad_top [expr {$well_top + 0.8}]

# Gates and diode drains of each group share one Metal3 track over the gate centres
track VBP [expr {$vbp_x + 4.19}]
track VBP2 [expr {$vbp2_x + 4.19}]
track IBIAS [expr {$nmos_x + 8.19}]

# RAILS
set vdd_rail(VBP) [expr {$vbp_x + 8.93}]
set vdd_rail(VBP2) [expr {$vbp2_x + 8.93}]
set cell_east [expr {$vdd_rail(VBP2) + 1.9}]

rect m1 0 0 $cell_east 1.0
tie p 0.35 0.35 [expr {$nmos_x + 17.13}] 0.65
set stack_top [expr {$nmos_y + 4 * $nmos_pitch + 1.6}]
rect m1 $vss_west 0 [expr {$vss_west + 1.0}] $stack_top
tie p [expr {$vss_west + 0.35}] 0.35 [expr {$vss_west + 0.65}] [expr {$stack_top - 0.1}]
pin VSS m1 [expr {$cell_east - 1.0}] 0.5

# 1 um wide n-well ties (NBL.a), under a Metal1 rail that also carries the group's sources
rect nwell 0.6 $well_bottom $cell_east $well_top
foreach group {VBP VBP2} {
    set x $vdd_rail($group)
    tie n [expr {$x + 0.35}] [expr {$well_bottom + 0.5}] [expr {$x + 1.35}] [expr {$well_top - 0.5}]
    rect m1 $x [expr {$well_bottom + 0.5}] [expr {$x + 1.9}] [expr {$well_top - 0.1}]
}
rect m1 $vdd_rail(VBP) [expr {$well_top - 0.9}] $cell_east [expr {$well_top - 0.1}]
pin VDD m1 [expr {$cell_east - 0.5}] [expr {$well_top - 0.5}]

# NMOS STACK
# Bottom to top: MDN1 M2 M1 M2B MDN2, a dummy at each end and the diode between its two
# copies, with a substrate tie stripe above every row
set y $nmos_y
foreach {name drain} {MDN1 - M2 VBP M1 IBIAS M2B VBP2 MDN2 -} {
    device $name nmos 1 16 $nmos_x $y
    rect m1 $vss_west [expr {$y - 0.15}] $nmos_x [expr {$y + 0.15}]
    if {$drain eq "-"} {
        dummy_plate $name
    } else {
        jumper $drain [right $name] $y
        gate_to_track $name IBIAS
    }
    tie p [expr {$vss_west + 0.35}] [expr {$y + 1.03}] [expr {[right $name] + 0.75}] [expr {$y + 1.33}]
    rect m1 $vss_west [expr {$y + 1.05}] [expr {[right $name] + 0.9}] [expr {$y + 1.31}]
    set y [expr {$y + $nmos_pitch}]
}

# PMOS GROUPS
# Each group, bottom to top: dummy, eight diode units, dummy. Units are the tail's own
# W 2 um, L 8 um in the tail's orientation, source east and drain west.
foreach group {VBP VBP2} x [list $vbp_x $vbp2_x] prefix {MP MQ} dummy {MDP MDQ} {
    set names [concat ${dummy}1 [lmap i {1 2 3 4 5 6 7 8} {set name $prefix$i}] ${dummy}2]
    set y $pmos_y
    foreach name $names {
        device $name pmos 2 8 $x $y
        rail_stub $name $vdd_rail($group)
        if {[string match MD* $name]} {
            dummy_plate $name
        } else {
            jumper $group [left $name] $y
            gate_to_track $name $group
        }
        set y [expr {$y + $pmos_pitch}]
    }
}

# TRACKS AND PORTS
# Each track runs on to a Metal3 pad at the north edge.
foreach net {IBIAS VBP VBP2} {
    track_pad $net $pad_top
}
draw_tracks

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/luzar_bias.gds
quit -noprompt
