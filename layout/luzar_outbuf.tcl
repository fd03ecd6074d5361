source [file join [file dirname [info script]] luzar_draw.tcl]

load luzar_outbuf -silent

# FLOORPLAN
# VSS rail with its substrate tie at the bottom, M1 over it, M2 in the well above, and the
# VDD rail over the well tie at the top. OUT and O2 rise on Metal3 to their pads.
set device_x 0.7                              ;# left contacts, so the OUT track starts at x = 0
set nmos_y 1.2
set pmos_y [expr {$nmos_y + 1.2}]
set well_tie_y [expr {$pmos_y + 1.05}]        ;# lower edge of the 1 um well tie
set top_y [expr {$well_tie_y + 1.3}]
set width 6.0

track OUT [expr {$device_x - 0.4}]
track O2 [expr {$device_x + 2.0}]

# RAILS
rect m1 0 0 $width 0.8
tie p 0.3 0.25 [expr {$width - 0.3}] 0.55
pin VSS m1 0.4 0.4

rect nwell 0 [expr {$pmos_y - 0.5}] $width $top_y
tie n 0.3 $well_tie_y [expr {$width - 0.3}] [expr {$well_tie_y + 1.0}]
rect m1 0 [expr {$well_tie_y - 0.1}] $width [expr {$well_tie_y + 1.1}]
pin VDD m1 [expr {$width - 0.4}] [expr {$well_tie_y + 0.5}]

# INVERTER
# Both devices are minimum width with long channels (M1 3 um, M2 4 um), so the crowbar
# current at the trip level stays under 1 uA at the fast corner. The drains face west.
device M1 nmos 0.15 3 $device_x $nmos_y
device M2 pmos 0.15 4 $device_x $pmos_y

# The source strap keeps the contact's own width, because a wider one comes within 0.18 um
# of the gate contact's Metal1.
rect m1 [expr {[right M1] - 0.07}] 0.8 [expr {[right M1] + 0.19}] [expr {$nmos_y + 0.08}]

# M2's gate contact runs to the source's end, so its source leaves east before it turns up.
set vdd_strap [expr {[right M2] + 0.4}]
rail_stub M2 [expr {$vdd_strap + 0.15}]
rect m1 [expr {$vdd_strap - 0.15}] [expr {$pmos_y - 0.15}] [expr {$vdd_strap + 0.15}] $well_tie_y

foreach name {M1 M2} {
    jumper OUT [ear $name west] [row_y $name]
    small_gate $name O2
}
# Both drains also meet on Metal2, which gives their stacked vias the Metal2 area they need
strap m2 $track_x(OUT) $nmos_y $track_x(OUT) $pmos_y

# TRACKS AND PORTS
foreach net {OUT O2} {
    track_pad $net $top_y
}
draw_tracks

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/luzar_outbuf.gds
quit -noprompt
