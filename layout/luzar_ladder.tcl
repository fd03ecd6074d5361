source [file join [file dirname [info script]] luzar_draw.tcl]

box 0 0 0 0
load luzar_ladder -silent

# FLOORPLAN
# The resistor array lies along x above the south VSS rail, the switch columns above it.
# Strips lie along x, so the links alternate between the west and east ends.
set array_x 18.2                              ;# centre of every strip
set contact_offset 14.03                      ;# strip centre to end contact
set array_y 2.4
set array_pitch 1.2                           ;# 0.7 um of poly between strips
set west_end [expr {$array_x - $contact_offset}]
set east_end [expr {$array_x + $contact_offset}]
set west_spine 3.0
set east_spine 32.7
set band_y 30.2                               ;# lowest tap route between array and switches
set tie_y 35.2                                ;# switch row's substrate tie rail
set n_y 37.5                                  ;# NMOS switch row
set diode_y 39.4                              ;# antenna diodes, NWell joined to the PMOS well
set p_y 42.0                                  ;# PMOS switch row
set rail_y 44.2                               ;# VDD rail and n-well tie
set pad_y 46.2
set column_x 5.0
set column_pitch 5.0
set cal_x [expr {$column_x + 8 * $column_pitch + 1.5}]   ;# TAP pad clear of SEL's
set run_x [expr {$cal_x + 6.5}]
set width [expr {$run_x + 5.0}]

# CUSTOM PIECES
# Gate contact of a device narrower than 1 um, carried up to a via clear of the source and
# drain contacts. The kit draws the gate contact 0.29 to 0.45 um above the row at these widths.
proc narrow_gate {name} {
    set w [width $name]
    set x [expr {[left $name] + ($w < 0.3 ? 0.285 : 0.255)}]
    set y [row_y $name]
    rect m1 [expr {$x - 0.15}] [expr {$y + 0.29}] [expr {$x + 0.15}] [expr {$y + 0.85}]
    via 1 $x [expr {$y + 0.70}]
    return [list $x [expr {$y + 0.70}]]
}

# The kit moves the east contact of a 0.15 um device 0.06 um further out
proc east_contact_x {name} {
    expr {[left $name] + ([width $name] < 0.3 ? 0.57 : 0.51)}
}

proc resistor {x y} {
    global resistor_cell
    if {![info exists resistor_cell]} {
        # 55 squares, 14.3 kOhm a unit, so the string draws 2 uA from 0.6 V
        set resistor_cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 27.5 m 1 nx 1 \
            bar 0 guard 0 vias 0]
    }
    getcell $resistor_cell 90 child 0 0 parent [snap $x]um [snap $y]um
}

proc contact_pad {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.23}] [expr {$x + 0.145}] [expr {$y + 0.23}]
}

# RAILS
rect m1 0 0 $width 1.0
tie p 0.35 0.35 [expr {$width - 0.35}] 0.65
pin VSS m1 0.5 0.5

rect m1 0 $tie_y $width [expr {$tie_y + 0.8}]
tie p 0.35 [expr {$tie_y + 0.25}] [expr {$width - 0.35}] [expr {$tie_y + 0.55}]

foreach x [list $west_spine $east_spine] {
    rect m1 $x 0 [expr {$x + 0.6}] [expr {$tie_y + 0.8}]
}

rect m1 0 $rail_y $width [expr {$rail_y + 1.0}]
tie n 0.35 $rail_y [expr {$width - 0.35}] [expr {$rail_y + 1.0}]
rect nwell [expr {$column_x - 1.9}] [expr {$p_y - 1.9}] [expr {$width - 0.1}] [expr {$rail_y + 1.3}]
rect nwell 0.05 [expr {$rail_y - 0.3}] $width [expr {$rail_y + 1.3}]
pin VDD m1 0.5 [expr {$rail_y + 0.5}]

# RESISTOR ARRAY
# Row 0 and row 22 are the dummy strips RD1 and RD2, rows 1 to 21 are R1 to R21 from VSS up.
# Unit i joins unit i + 1 at the east end for odd i and at the west end for even i.
for {set row 0} {$row <= 22} {incr row} {
    set y [expr {$array_y + $row * $array_pitch}]
    set strip_y($row) $y
    resistor $array_x $y
    contact_pad $west_end $y
    contact_pad $east_end $y
}
foreach row {0 22} {
    rect m1 $west_spine [expr {$strip_y($row) - 0.15}] $west_end [expr {$strip_y($row) + 0.15}]
    rect m1 $east_end [expr {$strip_y($row) - 0.15}] [expr {$east_spine + 0.6}] [expr {$strip_y($row) + 0.15}]
}
rect m1 $west_spine [expr {$strip_y(1) - 0.15}] $west_end [expr {$strip_y(1) + 0.15}]
for {set unit 1} {$unit <= 20} {incr unit} {
    set x [expr {$unit % 2 ? $east_end : $west_end}]
    rect m1 [expr {$x - 0.145}] [expr {$strip_y($unit) - 0.23}] \
        [expr {$x + 0.145}] [expr {$strip_y([expr {$unit + 1}]) + 0.23}]
}

# TAP ROUTES
# Tap k is the link above unit 7 + k. Each leaves on Metal2 to its own Metal3 line beside the
# array, rises to its own level in the band, and crosses on Metal2 to its column's line.
set west_lines {0.6 1.2 1.8 2.4}
set east_lines {35.0 35.6 36.2 36.8}
set column_of {1 0 3 1 5 2 7 3 0 4 2 5 4 6 6 7}
for {set tap 0} {$tap < 8} {incr tap} {
    set unit [expr {7 + $tap}]
    set y [expr {($strip_y($unit) + $strip_y([expr {$unit + 1}])) / 2.0}]
    set level [expr {$band_y + 0.6 * $tap}]
    set column [dict get $column_of $tap]
    set tap_column($column) $tap
    if {$unit % 2} {
        set end $east_end
        set line [lindex $east_lines [expr {$tap / 2}]]
    } else {
        set end $west_end
        set line [lindex $west_lines [expr {$tap / 2}]]
    }
    via 1 $end $y
    strap m2 $end $y $line $y
    via 2 $line $y
    via 2 $line $level
    strap m3 $line $y $line $level
    track t$tap [expr {$column_x + $column * $column_pitch - 0.9}]
    strap m2 $line $level $track_x(t$tap) $level
    land t$tap $level
}

# VREF leaves the free east end of R21 for its own line east of the switches
track VREF [expr {$width - 0.6}]
via 1 $east_end $strip_y(21)
strap m2 $east_end $strip_y(21) $track_x(VREF) $strip_y(21)
land VREF $strip_y(21)

# SWITCH COLUMNS
# Every column has the same layout: the transmission gate on the west, its local inverter
# on the east, the NMOS halves in one row and the PMOS halves in the n-well above. Gates
# face north, so the TAP and INP sides reach the buses below each row on Metal2.
set n_bus [expr {$n_y - 1.0}]
set p_bus [expr {$p_y - 1.4}]                 ;# clears the 2 um run PMOS

proc column {x left gate inverted} {
    global n_y p_y n_bus p_bus tie_y rail_y diode_y
    set suffix [string tolower $gate]
    track $left [expr {$x - 0.9}]
    track $inverted [expr {$x + 1.8}]
    track $gate [expr {$x + 3.4}]

    device MN_$suffix nmos 1 0.13 $x $n_y                       ;# 1 to 7 kOhm against the 75 kOhm tap
    device MP_$suffix pmos 1 0.13 $x $p_y                       ;# MN's size, to cancel part of its charge
    device MNI_$suffix nmos 0.15 0.13 [expr {$x + 2.2}] $n_y    ;# minimum, the selects are static
    device MPI_$suffix pmos 0.3 0.13 [expr {$x + 2.2}] $p_y

    foreach name [list MN_$suffix MP_$suffix] bus [list $n_bus $p_bus] {
        jumper $left $x [row_y $name]
        rect m2 [expr {$x + 0.41}] [expr {$bus - 0.15}] [expr {$x + 0.61}] [row_y $name]
    }
    set gate_level [expr {[gate_y MN_$suffix] + 0.03}]
    strap m2 [gate_x MN_$suffix] $gate_level $::track_x($gate) $gate_level
    land $gate $gate_level
    strap m2 [gate_x MP_$suffix] [expr {[gate_y MP_$suffix] + 0.03}] \
        $::track_x($inverted) [expr {[gate_y MP_$suffix] + 0.03}]
    land $inverted [expr {[gate_y MP_$suffix] + 0.03}]

    # Inverters: the output is the west contact, next to its track, and the output via gets
    # a Metal2 piece large enough for M2.d
    foreach name [list MNI_$suffix MPI_$suffix] {
        lassign [narrow_gate $name] gate_via_x gate_via_y
        jumper $gate $gate_via_x $gate_via_y
        set x_ear [ear $name west]
        jumper $inverted $x_ear [row_y $name]
        rect m2 [expr {$x_ear - 0.15}] [expr {[row_y $name] - 0.3}] [expr {$x_ear + 0.15}] [expr {[row_y $name] + 0.3}]
    }
    set source [east_contact_x MNI_$suffix]
    rect m1 [expr {$source - 0.13}] [expr {$tie_y + 0.4}] [expr {$source + 0.13}] $n_y
    set source [east_contact_x MPI_$suffix]
    rect m1 [expr {$source - 0.05}] [expr {$p_y - 0.08}] [expr {$source + 0.75}] [expr {$p_y + 0.08}]
    rect m1 [expr {$source + 0.45}] [expr {$diode_y + 0.6}] [expr {$source + 0.75}] [expr {$rail_y + 0.1}]

    # Antenna diode
    # The inverter's source strap above comes down onto the west side of the diode's ring, which ties
    # the ring to VDD. The diode's NWell ends 0.045 um above NW.d to the next column's NMOS, so
    # diode_y must not go lower. x + 3.89 keeps the via cut on the 10 nm grid.
    set diode_x [expr {$x + 3.89}]
    antenna_diode DA_$suffix $diode_x $diode_y      ;# smallest kit diode, 0.2 um2, for Ant.b on every gate of the line
    strap m2 $::track_x($gate) $diode_y $diode_x $diode_y
    land $gate $diode_y
    via 1 $diode_x $diode_y
}

for {set column 0} {$column < 8} {incr column} {
    set tap $tap_column($column)
    column [expr {$column_x + $column * $column_pitch}] t$tap SEL$tap sel${tap}_n
    lappend track_y(t$tap) $n_y $p_y
}
column $cal_x TAP CAL cal_n

# Switch outputs to TAP, and the CAL and run switches to INP
foreach bus [list $n_bus $p_bus] {
    rect m2 [expr {$column_x + 0.41}] [expr {$bus - 0.15}] [expr {$track_x(TAP) + 0.15}] [expr {$bus + 0.15}]
    land TAP $bus
}

# RUN SWITCH
# Its gates take CAL and cal_n from the CAL column on two straps between the rows. The CAL strap
# runs at the height of the CAL column's diode and takes in the diode's own strap.
track VIN [expr {$run_x - 0.9}]
track run_cal [expr {$run_x + 1.2}]
track run_cal_n [expr {$run_x + 1.8}]
track INP [expr {$run_x + 2.6}]
device MNR nmos 1 0.13 $run_x $n_y
device MPR pmos 2 0.13 $run_x $p_y                              ;# twice MNR, for VIN in the upper half
foreach name {MNR MPR} bus [list $n_bus $p_bus] {
    jumper VIN $run_x [row_y $name]
    rect m2 [expr {$run_x + 0.41}] [expr {$bus - 0.15}] [expr {$run_x + 0.61}] [row_y $name]
}
foreach name {MNR MPR} net {run_cal_n run_cal} {
    set y [expr {[gate_y $name] + 0.03}]
    strap m2 [gate_x $name] $y $track_x($net) $y
    land $net $y
}
foreach net {CAL cal_n} local {run_cal run_cal_n} y [list $diode_y [expr {$diode_y + 0.6}]] {
    strap m2 $track_x($net) $y $track_x($local) $y
    land $net $y
    land $local $y
}
foreach bus [list $n_bus $p_bus] {
    rect m2 [expr {$cal_x + 0.41}] [expr {$bus - 0.15}] [expr {$track_x(INP) + 0.15}] [expr {$bus + 0.15}]
    land INP $bus
}

# TRACKS AND PORTS
# Every port track runs to a 0.6 um Metal3 pad on the north edge
foreach net {VREF VIN INP TAP CAL SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7} {
    track_pad $net [expr {$pad_y + 0.3}]
}
draw_tracks

# OUTPUT
# Magic writes the rppd strips without EXTBlock (111/0), which the kit's rules and the extraction
# both need over the resistor bodies, so the array gets one box as a mask hint.
property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" [expr {$array_x - 14.36}] [expr {$array_y - 0.43}] \
    [expr {$array_x + 14.36}] [expr {$strip_y(22) + 0.43}]]
select top cell
file mkdir build/layout
gds write build/layout/luzar_ladder.gds
quit -noprompt
