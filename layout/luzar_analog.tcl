source [file join [file dirname [info script]] luzar_draw.tcl]

# LEAVES
# The leaves are read as they were written and kept read-only, so the kit's layers in them go out unchanged.
gds readonly true
gds noduplicates true
set leaves {
    luzar_core   netlist/luzar_core.spice
    luzar_bias   build/xschem/luzar_bias.spice
    luzar_ladder build/xschem/luzar_ladder.spice
    luzar_outbuf build/xschem/luzar_outbuf.spice
}

proc subckt_ports {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [string trim $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "no subcircuit $cell in $path"
}

# Bounding box and the centre of every port label, in the leaf's own frame
proc read_leaf {cell netlist} {
    gds read build/layout/$cell.gds
    load $cell -silent
    select top cell
    set ::bbox($cell) [box values]
    foreach port [subckt_ports $netlist $cell] {
        box values 0 0 0 0
        findlabel $port
        lassign [box values] x1 y1 x2 y2
        if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} {
            error "$cell has no label $port"
        }
        set ::pad($cell,$port) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
}

foreach {cell netlist} $leaves {
    read_leaf $cell $netlist
}

proc size {cell axis} {
    lassign $::bbox($cell) x1 y1 x2 y2
    expr {$axis eq "x" ? $x2 - $x1 : $y2 - $y1}
}

# PLACEMENT
# A placement is the lower-left corner in the core's frame and a flip: none, upsidedown or sideways.
proc plan {instance cell x y flip} {
    set ::plan($instance) [list $cell $x $y $flip]
}

proc at {instance port} {
    lassign $::plan($instance) cell x y flip
    lassign $::bbox($cell) x1 y1 x2 y2
    lassign $::pad($cell,$port) px py
    set px [expr {$flip eq "sideways" ? $x + $x2 - $px : $x + $px - $x1}]
    set py [expr {$flip eq "upsidedown" ? $y + $y2 - $py : $y + $py - $y1}]
    return [list [expr {$px + $::origin_x}] [expr {$py + $::origin_y}]]
}

proc edge {instance side} {
    lassign $::plan($instance) cell x y
    switch $side {
        west { expr {$x + $::origin_x} }
        east { expr {$x + [size $cell x] + $::origin_x} }
        south { expr {$y + $::origin_y} }
        north { expr {$y + [size $cell y] + $::origin_y} }
    }
}

set origin_x 0.0
set origin_y 0.0
set gap 2.0                                   ;# clear of a neighbour's n-well (NW.b)
set core_width [size luzar_core x]
set core_height [size luzar_core y]
plan xcore luzar_core 0 0 none

# Channel over the core for the straps that join the top row to the core's tracks
set channel_pitch 0.8
set channel_nets {inp tap vbp2}
set channel_y [expr {$core_height + 1.0}]
set row_y [expr {$channel_y + [llength $channel_nets] * $channel_pitch + 0.6}]

# Top row, pads facing the core: the bias over the tail row with its vbp pad over the core's,
# the ladder west of the trim tracks, which rise between the two to the north edge
lassign [at xcore VBP] vbp_x
lassign $pad(luzar_bias,VBP) bias_vbp
plan xbias luzar_bias [expr {$vbp_x - $bias_vbp}] $row_y upsidedown
lassign [at xcore TRIM0] trim_x
plan xladder luzar_ladder [expr {$trim_x - 0.9 - [size luzar_ladder x]}] $row_y upsidedown

# Output buffer east of the core, o2 pad west of OUT, pads just below the core's o2 pin
lassign [at xcore O2] o2_x o2_y
plan xout luzar_outbuf [expr {$core_width + $gap}] [expr {$o2_y - 1.0 - [size luzar_outbuf y]}] sideways

# FRAME
# Rings: VSS inside, VDD outside, horizontal sides on Metal3 and vertical sides on Metal4
set ring_width 2.0
set ring_space 1.0
set ring_clear 1.5
set west [expr {min(0, [edge xladder west])}]
set east [expr {max($core_width, [edge xbias east], [edge xout east] + 1.0)}]
set south 0.0
set north [expr {max([edge xbias north], [edge xladder north])}]
set margin [expr {$ring_clear + 2 * $ring_width + $ring_space}]
set origin_x [expr {$margin - $west}]
set origin_y [expr {$margin - $south}]
set width [expr {$east - $west + 2 * $margin}]
set height [expr {$north - $south + 2 * $margin}]

load luzar_analog -silent
foreach instance {xcore xbias xladder xout} {
    lassign $plan($instance) cell x y flip
    lassign $bbox($cell) x1 y1
    box values 0 0 0 0
    getcell $cell child ${x1}um ${y1}um parent [snap [expr {$x + $origin_x}]]um [snap [expr {$y + $origin_y}]]um
    identify $instance
    if {$flip ne "none"} {
        $flip
    }
}

# STRAPS
# Metal4 runs vertically and Metal3 horizontally, except the o2 strap, which runs on Metal4 both ways
# so that it crosses the core's vbp2 track. Every Metal4 line is kept for the clash check.
set metal4_lines {}
proc metal4 {net x1 y1 x2 y2} {
    strap m4 $x1 $y1 $x2 $y2
    lappend ::metal4_lines [list $net $x1 $y1 $x2 $y2]
}

proc channel_link {net from to} {
    lassign $from x1 y1
    lassign $to x2 y2
    set y [expr {$::channel_y + $::origin_y + [lsearch $::channel_nets $net] * $::channel_pitch}]
    wide_via 3 $x1 $y1
    metal4 $net $x1 $y1 $x1 $y
    wide_via 3 $x1 $y
    strap m3 $x1 $y $x2 $y
    wide_via 3 $x2 $y
    metal4 $net $x2 $y $x2 $y2
    wide_via 3 $x2 $y2
}

set top_edge [expr {$height - 0.15}]
proc edge_pin {net from} {
    lassign $from x y
    wide_via 3 $x $y
    metal4 $net $x $y $x $::top_edge
    lappend ::edge_pins $net $x
}

# Core inputs from the ladder, and the bias lines
channel_link inp [at xladder INP] [at xcore INP]
channel_link tap [at xladder TAP] [at xcore INM]
channel_link vbp2 [at xbias VBP2] [at xcore VBP2]
lassign [at xbias VBP] x y
lassign [at xcore VBP] x_core y_core
wide_via 3 $x $y
metal4 vbp $x $y $x $y_core
wide_via 3 $x_core $y_core

# o2 rises from the buffer's pad and turns west onto the top of the core's o2 track
lassign [at xout O2] x y
lassign [at xcore O2] x_core y_core
wide_via 3 $x $y
metal4 o2 $x $y $x $y_core
metal4 o2 $x $y_core $x_core $y_core
wide_via 3 $x_core $y_core

# OUT returns from the buffer to the core's sign switches on Metal3 below the core, away from the analog lines
# in the channel
lassign [at xout OUT] x y
lassign [at xcore OUT] x_core y_core
set y_south [expr {$origin_y - 0.75}]
wide_via 3 $x $y
metal4 OUT $x $y $x $y_south
wide_via 3 $x $y_south
strap m3 $x $y_south $x_core $y_south
wide_via 3 $x_core $y_south
metal4 OUT $x_core $y_south $x_core $y_core
wide_via 3 $x_core $y_core

# Ports to the north edge
foreach port {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF HYS0 HYS1 HYS2} {
    edge_pin $port [at xcore $port]
}
foreach port {VREF VIN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAL} {
    edge_pin $port [at xladder $port]
}
edge_pin IBIAS [at xbias IBIAS]
edge_pin OUT [at xout OUT]

# A leaf that moves a port must not short two straps
set clashes [line_clashes $metal4_lines]
if {[llength $clashes]} {
    error "Metal4 lines too close: $clashes"
}

# SUPPLY RINGS
proc ring {net offset} {
    set w $::ring_width
    set x1 $offset
    set y1 $offset
    set x2 [expr {$::width - $offset}]
    set y2 [expr {$::height - $offset}]
    rect m3 $x1 $y1 $x2 [expr {$y1 + $w}]
    rect m3 $x1 [expr {$y2 - $w}] $x2 $y2
    rect m4 $x1 $y1 [expr {$x1 + $w}] $y2
    rect m4 [expr {$x2 - $w}] $y1 $x2 $y2
    foreach x [list $x1 [expr {$x2 - $w}]] {
        foreach y [list $y1 [expr {$y2 - $w}]] {
            for {set i 0} {$i < 3} {incr i} {
                for {set j 0} {$j < 3} {incr j} {
                    wide_via 3 [expr {$x + 0.4 + 0.6 * $i}] [expr {$y + 0.4 + 0.6 * $j}]
                }
            }
        }
    }
}
set vdd_ring 0.0
set vss_ring [expr {$ring_width + $ring_space}]
ring VDD $vdd_ring
ring VSS $vss_ring

# Metal1 from a leaf's rail label to a ring's vertical side
proc rail_to_ring {instance net side ring} {
    lassign [at $instance $net] x_from y
    set x [expr {$side eq "west" ? $ring + 1.0 : $::width - $ring - 1.0}]
    rect m1 $x_from [expr {$y - 0.4}] [expr {$side eq "west" ? $x - 0.5 : $x + 0.5}] [expr {$y + 0.4}]
    rect m2 [expr {$x - 0.45}] [expr {$y - 0.2}] [expr {$x + 0.45}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.45}] [expr {$y - 0.2}] [expr {$x + 0.45}] [expr {$y + 0.2}]
    foreach dx {-0.25 0.25} {
        wide_via 1 [expr {$x + $dx}] $y
        wide_via 2 [expr {$x + $dx}] $y
        wide_via 3 [expr {$x + $dx}] $y
    }
}

rail_to_ring xcore VSS west $vss_ring
rail_to_ring xcore VDD east $vdd_ring
rail_to_ring xbias VSS east $vss_ring
rail_to_ring xbias VDD east $vdd_ring
rail_to_ring xladder VSS west $vss_ring
rail_to_ring xladder VDD west $vdd_ring
rail_to_ring xout VSS east $vss_ring
rail_to_ring xout VDD east $vdd_ring

# The VSS ring's vertical sides cross the VDD ring to the north edge
rect m4 $vss_ring [expr {$height - $vss_ring - $ring_width}] [expr {$vss_ring + $ring_width}] $height
rect m4 [expr {$width - $vss_ring - $ring_width}] [expr {$height - $vss_ring - $ring_width}] \
    [expr {$width - $vss_ring}] $height

# PORTS
# Each port is labelled on its own metal where it meets the north edge, in the netlist's order.
proc edge_label {net layer x1 x2 class use} {
    box values [snap $x1]um [snap [expr {$::height - 0.3}]]um [snap $x2]um [snap $::height]um
    label $net n $layer
    port make [incr ::port_index]
    port class $class
    port use $use
}

set port_index 0
foreach net [subckt_ports netlist/luzar_analog.spice luzar_analog] {
    switch $net {
        VDD { edge_label VDD m3 [expr {$width / 2.0 - 1.0}] [expr {$width / 2.0 + 1.0}] inout power }
        VSS { edge_label VSS m4 $vss_ring [expr {$vss_ring + $ring_width}] inout ground }
        default {
            set x [dict get $edge_pins $net]
            edge_label $net m4 [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$net eq "OUT" ? "output" : "input"}] \
                [expr {$net in {VIN VREF IBIAS} ? "analog" : "signal"}]
        }
    }
}

# OBSTRUCTIONS
# Metal5 and both top metals stay empty and obstructed over the whole macro, so that no top-level line
# crosses the input pair, n1 or the DAC reference. The shapes also go out as each layer's nofill.
# The kit locks its obstruction types, so they are unlocked first.
box values 0 0 [snap $width]um [snap $height]um
foreach type {obsm5 obsm6 obsm7} {
    tech unlock $type
    paint $type
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/luzar_analog.gds
lef write build/layout/luzar_analog.lef -hide
quit -noprompt
