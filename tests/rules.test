package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests gds_writer.tcl]
source [file join $root tools luzar_rules.tcl]
set scratch [makeDirectory rules]

# LAYOUT HELPERS
proc activ {x1 y1 x2 y2} {
    return [gds_rect 1 0 $x1 $y1 $x2 $y2]
}

proc nwell {x1 y1 x2 y2} {
    return [gds_rect 31 0 $x1 $y1 $x2 $y2]
}

proc psd {x1 y1 x2 y2} {
    return [gds_rect 14 0 $x1 $y1 $x2 $y2]
}

# p+ Activ with its pSD enclosure
proc tie {x1 y1 x2 y2} {
    return [list [activ $x1 $y1 $x2 $y2] [psd [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]]]
}

proc metal {name x1 y1 x2 y2} {
    set layer [dict get {1 8 2 10 3 30 4 50 5 67 top2 134} $name]
    return [gds_rect $layer 0 $x1 $y1 $x2 $y2]
}

# a tied N+ pad far from the metal of the spacing cases
proc pad {} {
    return [list [activ -100 -100 -99 -99] {*}[tie -97 -100 -96 -99]]
}

proc write_layout {name cells} {
    return [gds_write [file join $::scratch $name.gds] $cells]
}

proc tie_um {name elements} {
    set result [measure_rules [write_layout $name [list top $elements]]]
    return [format %.3f [dict get $result tie_distance_um]]
}

proc spacing {name elements {figure wide_spacing_violations}} {
    set result [measure_rules [write_layout $name [list top [concat [pad] $elements]]]]
    return [dict get $result $figure]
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

# TIE DISTANCE
test rules-tie-19 {a tie 19 um from the far side of an N+ pad passes} -body {
    set um [tie_um tie_19 [list [activ 0 0 1 1] {*}[tie 19 0 20 1]]]
    list $um [expr {$um < 20}]
} -result {19.000 1}

test rules-tie-21 {a tie 21 um away fails LU.b} -body {
    set um [tie_um tie_21 [list [activ 0 0 1 1] {*}[tie 21 0 22 1]]]
    list $um [expr {$um < 20}]
} -result {21.000 0}

test rules-tie-diagonal {the distance is Euclidean} -body {
    tie_um tie_diagonal [list [activ 0 0 1 1] {*}[tie 13 13 14 14]]
} -result 18.385

test rules-tie-strip {a 41 um N+ strip under gates, tied at one end} -body {
    set elements [list [activ -1 0 41 0.5] [psd -1.3 -0.3 0 0.8]]
    for {set x 2} {$x < 41} {incr x 4} {
        lappend elements [gds_rect 5 0 $x -0.4 [expr {$x + 0.5}] 0.9]
    }
    tie_um tie_strip $elements
} -result 41.000

test rules-tie-worst-shape {the farther of two N+ pads sets the figure, in both orders} -body {
    set near [activ 8 0 9 1]
    set far [activ 3 0 4 1]
    list [tie_um tie_order_1 [list $near $far {*}[tie 20 0 21 1]]] \
        [tie_um tie_order_2 [list {*}[tie 20 0 21 1] $far $near]]
} -result {17.000 17.000}

test rules-tie-nearest-tie {the nearer of two ties counts, in both orders} -body {
    list [tie_um tie_near_1 [list [activ 0 0 1 1] {*}[tie 6 0 7 1] {*}[tie 16 0 17 1]]] \
        [tie_um tie_near_2 [list {*}[tie 16 0 17 1] {*}[tie 6 0 7 1] [activ 0 0 1 1]]]
} -result {6.000 6.000}

test rules-tie-between {an N+ pad between two ties is worst at its middle} -body {
    tie_um tie_between [list {*}[tie 0 0 1 1] [activ 2 0 30 1] {*}[tie 31 0 32 1]]
} -result 15.000

test rules-tie-nwell-nplus {N+ inside NWell is no part of LU.b} -body {
    tie_um tie_nwell_nplus [list [activ 0 0 1 1] {*}[tie 10 0 11 1] [activ 50 0 51 1] [nwell 48 -2 53 3]]
} -result 10.000

test rules-tie-nwell-pplus {p+ Activ inside NWell is no tie} -body {
    tie_um tie_nwell_pplus [list [activ 0 0 1 1] {*}[tie 3 0 4 1] [nwell 2 -1 5 2] {*}[tie 15 0 16 1]]
} -result 15.000

test rules-tie-pwell-block {p+ Activ under PWell:block is no tie} -body {
    tie_um tie_pwell_block [list [activ 0 0 1 1] {*}[tie 3 0 4 1] [gds_rect 46 21 2 -1 5 2] {*}[tie 15 0 16 1]]
} -result 15.000

test rules-tie-sref {an N+ pad placed reflected and turned by 90 degrees} -body {
    set cells [list unit [list [activ 10 2 13 3]] top [list [gds_sref unit 30 5 -reflect 1 -angle 90] {*}[tie 32 0 33 1]]]
    format %.3f [dict get [measure_rules [write_layout tie_sref $cells]] tie_distance_um]
} -result 17.000

test rules-tie-aref {an array of N+ pads, 3 columns and 2 rows} -body {
    set cells [list unit [list [activ 0 0 1 1]] top [list [gds_aref unit 3 2 2 0 5 4] {*}[tie 0 0 1 1]]]
    format %.3f [dict get [measure_rules [write_layout tie_aref $cells]] tie_distance_um]
} -result 12.649

test rules-tie-nested {a placement inside a turned placement} -body {
    set cells [list unit [list [activ 0 0 1 1]] pair [list [gds_sref unit 10 0]] \
        top [list [gds_sref pair 0 0 -angle 270] {*}[tie 0 0 1 1]]]
    format %.3f [dict get [measure_rules [write_layout tie_nested $cells]] tie_distance_um]
} -result 11.000

# WIDE SPACING
test rules-metal2-sides {a wide Metal2 line beside a narrow one just under and over 0.24 um, on either side} -body {
    set wide [metal 2 0 0 0.5 5]
    list [spacing m2_right_under [list $wide [metal 2 0.73 0 0.93 5]]] \
        [spacing m2_right_over [list $wide [metal 2 0.75 0 0.95 5]]] \
        [spacing m2_left_under [list [metal 2 -0.43 0 -0.23 5] $wide]] \
        [spacing m2_left_over [list [metal 2 -0.45 0 -0.25 5] $wide]]
} -result {1 0 1 0}

test rules-metal2-vertical {the same pair turned, the narrow line above and below} -body {
    set wide [metal 2 0 0 5 0.5]
    list [spacing m2_above_under [list $wide [metal 2 0 0.73 5 0.93]]] \
        [spacing m2_above_over [list [metal 2 0 0.75 5 0.95] $wide]] \
        [spacing m2_below_under [list [metal 2 0 -0.43 5 -0.23] $wide]] \
        [spacing m2_below_over [list $wide [metal 2 0 -0.45 5 -0.25]]]
} -result {1 0 1 0}

test rules-metal2-width {a line exactly 0.39 um wide is not wide, 0.4 um is} -body {
    list [spacing m2_width_equal [list [metal 2 0 0 0.39 5] [metal 2 0.61 0 1.0 5]]] \
        [spacing m2_width_over [list [metal 2 0 0 0.4 5] [metal 2 0.62 0 0.82 5]]]
} -result {0 1}

test rules-metal2-run {a parallel run of exactly 1 um does not count, 1.01 um does} -body {
    set wide [metal 2 0 0 0.5 5]
    list [spacing m2_run_equal [list $wide [metal 2 0.72 2 0.92 3]]] \
        [spacing m2_run_over [list $wide [metal 2 0.72 2 0.92 3.01]]]
} -result {0 1}

test rules-metal2-abutted {a wide line drawn as two narrow abutting rectangles} -body {
    set halves [list [metal 2 0 0 0.25 5] [metal 2 0.25 0 0.5 5]]
    list [spacing m2_abutted_alone $halves] \
        [spacing m2_abutted_under [concat $halves [list [metal 2 0.72 0 0.92 5]]]] \
        [spacing m2_overlapped_under [list [metal 2 0 0 0.3 5] [metal 2 0.2 0 0.5 5] [metal 2 0.72 0 0.92 5]]]
} -result {0 1 1}

test rules-metal2-at-rule {a space of exactly 0.24 um or 0.6 um is no violation} -body {
    list [spacing m2_e_equal [list [metal 2 0 0 0.5 5] [metal 2 0.74 0 0.94 5]]] \
        [spacing m2_f_equal [list [metal 2 0 0 11 12] [metal 2 11.6 0 11.8 12]]]
} -result {0 0}

test rules-metal2-notch {a notch between two wide arms of one line is no violation} -body {
    spacing m2_notch [list [gds_polygon 10 0 {0 -0.5 1.22 -0.5 1.22 5 0.72 5 0.72 0 0.5 0 0.5 5 0 5}]]
} -result 0

test rules-metal2-both-wide {two wide lines facing each other are one place} -body {
    spacing m2_both_wide [list [metal 2 0 0 0.5 5] [metal 2 0.72 0 1.22 5]]
} -result 1

test rules-metal2-jog {a neighbour with a jog is one run} -body {
    set wide [metal 2 0 0 0.5 5]
    list [spacing m2_jog [list $wide [metal 2 0.72 1 0.92 1.6] [metal 2 0.71 1.6 0.91 2.2]]] \
        [spacing m2_short_pieces [list $wide [metal 2 0.72 1 0.92 1.6] [metal 2 0.72 3 0.92 3.6]]]
} -result {1 0}

test rules-metal2-10um {0.6 um beside a line over 10 um wide over a run above 10 um} -body {
    set wide [metal 2 0 0 11 12]
    list [spacing m2_f_under [list $wide [metal 2 11.55 0 11.75 12]]] \
        [spacing m2_f_over [list [metal 2 11.65 0 11.85 12] $wide]] \
        [spacing m2_f_short_run [list $wide [metal 2 11.55 1 11.75 11]]] \
        [spacing m2_f_narrow [list [metal 2 0 0 10 12] [metal 2 10.55 0 10.75 12]]]
} -result {1 0 0 0}

test rules-metal2-both-rules {a place that breaks both Metal2 rules counts once} -body {
    spacing m2_both_rules [list [metal 2 0 0 11 12] [metal 2 11.2 0 11.4 12]]
} -result 1

test rules-metal1 {Metal1 at 0.22 um, counted under its own figure} -body {
    set wide [metal 1 0 0 0.4 5]
    list [spacing m1_under [list $wide [metal 1 0.61 0 0.81 5]] wide_spacing_metal1] \
        [spacing m1_over [list $wide [metal 1 0.63 0 0.83 5]] wide_spacing_metal1] \
        [spacing m1_other_layer [list $wide [metal 1 0.61 0 0.81 5]] wide_spacing_metal2] \
        [spacing m1_narrow [list [metal 1 0 0 0.3 5] [metal 1 0.5 0 0.7 5]] wide_spacing_metal1]
} -result {1 0 0 0}

test rules-metal1-10um {Metal1 takes 0.6 um beside a line over 10 um wide too (M1.f)} -body {
    set wide [metal 1 0 0 11 12]
    list [spacing m1_f_under [list $wide [metal 1 11.5 0 11.7 12]] wide_spacing_metal1] \
        [spacing m1_f_over [list [metal 1 11.65 0 11.85 12] $wide] wide_spacing_metal1]
} -result {1 0}

test rules-metal5 {Metal5 takes the Metal2 to Metal5 rule} -body {
    spacing m5_under [list [metal 5 0 0 0.5 5] [metal 5 0.73 0 0.93 5]] wide_spacing_metal5
} -result 1

test rules-topmetal2 {5 um beside a TopMetal2 line over 5 um wide over a run above 50 um} -body {
    set wide [metal top2 0 0 6 60]
    list [spacing tm2_under [list $wide [metal top2 10.9 0 12.9 60]] wide_spacing_topmetal2] \
        [spacing tm2_over [list $wide [metal top2 11.1 0 13.1 60]] wide_spacing_topmetal2] \
        [spacing tm2_ind [list $wide [metal top2 10.9 0 12.9 60] [gds_rect 27 0 -1 -1 8 61]] wide_spacing_topmetal2]
} -result {1 0 0}

proc worst_place {name elements} {
    set result [measure_rules [write_layout $name [list top [concat [pad] $elements]]]]
    set place [dict get $result wide_worst]
    list [dict get $result wide_spacing_violations] [dict get $place layer] [dict get $place rule] \
        [format %.3f [dict get $place gap]] [lmap value [dict get $place box] {format %.2f $value}]
}

test rules-wide-worst {the worst place is the one furthest under its rule, in both orders} -body {
    list [worst_place wide_worst_1 [list [metal 2 0 0 0.5 5] [metal 2 0.73 0 0.93 5] [metal 3 0 0 0.5 5] [metal 3 0.7 0 0.9 5]]] \
        [worst_place wide_worst_2 [list [metal 3 0 0 0.5 5] [metal 3 0.73 0 0.93 5] [metal 2 0 0 0.5 5] [metal 2 0.7 0 0.9 5]]]
} -result {{2 metal3 M3.e 0.200 {0.50 0.00 0.70 5.00}} {2 metal2 M2.e 0.200 {0.50 0.00 0.70 5.00}}}

test rules-wide-worst-rule {a place under M2.f is worse than one just under M2.e} -body {
    worst_place wide_worst_rule [list [metal 2 0 0 0.5 5] [metal 2 0.73 0 0.93 5] [metal 2 20 0 31 12] [metal 2 31.3 0 31.5 12]]
} -result {2 metal2 M2.f 0.300 {31.00 0.00 31.30 12.00}}

# FLATTENING
test rules-magnification {a placement with magnification 2 fails} -body {
    set cells [list unit [list [activ 0 0 1 1]] top [list [gds_sref unit 5 0 -mag 2] {*}[tie 0 0 1 1]]]
    fails {measure_rules [write_layout magnified $cells]} {*magnification 2*}
} -result failed

test rules-diagonal-edge {a non-Manhattan Activ edge fails} -body {
    set cells [list top [list [gds_polygon 1 0 {0 0 2 0 3 1 0 1}] {*}[tie 5 0 6 1]]]
    fails {measure_rules [write_layout diagonal $cells]} {*non-Manhattan*}
} -result failed

test rules-polygon {an L-shaped N+ polygon is measured at its far corner} -body {
    tie_um polygon [list [gds_polygon 1 0 {0 0 10 0 10 1 1 1 1 8 0 8}] {*}[tie 12 0 13 1]]
} -result 13.892

test rules-path {a path with extended ends} -body {
    tie_um path [list [gds_path 1 0 1 {0.5 0 0.5 10 6 10} 2] {*}[tie 0 -3 1 -2]]
} -result 13.657

# BROKEN INPUT
test rules-missing {a missing GDS fails} -body {
    fails {measure_rules [file join $scratch nothing.gds]} {no GDS file*}
} -result failed

test rules-garbled {a file that is not a stream fails} -body {
    set path [file join $scratch garbled.gds]
    set channel [open $path wb]
    puts -nonewline $channel "this is not a GDSII stream at all"
    close $channel
    fails {measure_rules $path} {*not a GDSII stream*}
} -result failed

test rules-garbled-record {an odd record length inside the stream fails} -body {
    set data [gds_stream [list top [list [activ 0 0 1 1] {*}[tie 3 0 4 1]]]]
    # the first BOUNDARY follows HEADER, BGNLIB, LIBNAME, UNITS, BGNSTR and STRNAME
    set at [expr {6 + 28 + 8 + 20 + 28 + 8}]
    set path [file join $scratch garbled_record.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {$at - 1}]][binary format S 3][string range $data [expr {$at + 2}] end]
    close $channel
    fails {measure_rules $path} {*garbled: record length 3*}
} -result failed

test rules-unknown-record {an unknown record type fails} -body {
    set data [gds_stream [list top [list [activ 0 0 1 1] {*}[tie 3 0 4 1]]]]
    set end [expr {[string length $data] - 4}]
    set path [file join $scratch unknown_record.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {$end - 5}]][gds_record 0x70 0][string range $data [expr {$end - 4}] end]
    close $channel
    fails {measure_rules $path} {*unknown record type 112*}
} -result failed

test rules-truncated {a stream cut short fails, inside a record and between records} -body {
    set data [gds_stream [list top [list [activ 0 0 1 1] {*}[tie 3 0 4 1]]]]
    set results {}
    foreach {name end} [list cut_record [expr {[string length $data] / 2 + 1}] cut_end [expr {[string length $data] - 5}]] {
        set path [file join $scratch $name.gds]
        set channel [open $path wb]
        puts -nonewline $channel [string range $data 0 $end]
        close $channel
        lappend results [fails {measure_rules $path} {*truncated*}]
    }
    set results
} -result {failed failed}

test rules-no-nplus {a layout with no N+ outside NWell fails} -body {
    fails {measure_rules [write_layout no_nplus [list top [list [activ 0 0 1 1] [nwell -1 -1 2 2] {*}[tie 5 0 6 1]]]]} \
        {*no N+ Activ*}
} -result failed

test rules-no-tie {a layout with no substrate tie fails} -body {
    fails {measure_rules [write_layout no_tie [list top [list [activ 0 0 1 1] {*}[tie 5 0 6 1] [nwell 4 -1 7 2]]]]} \
        {*no substrate tie*}
} -result failed

test rules-two-tops {two top cells fail unless one is named} -body {
    set path [write_layout two_tops [list one [list [activ 0 0 1 1] {*}[tie 5 0 6 1]] two [list [activ 0 0 1 1] {*}[tie 9 0 10 1]]]]
    list [fails {measure_rules $path} {*2 top cells*}] [format %.3f [dict get [measure_rules $path two] tie_distance_um]]
} -result {failed 9.000}

# COMMAND
test rules-command {the command prints its figures as name = number} -body {
    set path [write_layout command [list top [concat [pad] [list [metal 2 0 0 0.5 5] [metal 2 0.73 0 0.93 5]]]]]
    set output [exec [info nameofexecutable] [file join $root tools luzar_rules.tcl] $path]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        } elseif {![string match "#*" $line]} {
            lappend figures unparsed $line
        }
    }
    set figures
} -result {tie_distance_um 3.0000 wide_spacing_violations 1 wide_spacing_metal1 0 wide_spacing_metal2 1 wide_spacing_metal3 0 wide_spacing_metal4 0 wide_spacing_metal5 0 wide_spacing_topmetal2 0}

test rules-command-missing {the command exits non-zero on a missing file} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tools luzar_rules.tcl] [file join $scratch nothing.gds]} message options]
    list $code [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] [string match "luzar_rules: no GDS file*" $message]
} -result {1 CHILDSTATUS 1 1}

# CORE SIZE
# 120 placed devices with taps, rails and two routing layers, about 6000 flat shapes on
# 200 x 200 um. Metal3 is laid at 0.22 um spacing with 0.4 um lines, so every neighbour pair
# of its 250 rows in 4 columns breaks M3.e.
proc core_device {pmos} {
    set elements [list [activ 0 0 6.2 2]]
    if {$pmos} {
        lappend elements [psd -0.3 -0.3 6.5 2.3]
    }
    for {set finger 0} {$finger < 4} {incr finger} {
        set x [expr {0.9 + $finger * 1.4}]
        lappend elements [gds_rect 5 0 $x -0.4 [expr {$x + 0.5}] 2.4]
    }
    for {set strip 0} {$strip < 5} {incr strip} {
        set x [expr {0.2 + $strip * 1.4}]
        foreach y {0.3 0.9 1.5} {
            lappend elements [gds_rect 6 0 $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]]
        }
        lappend elements [metal 1 [expr {$x - 0.05}] 0.2 [expr {$x + 0.27}] 1.8]
    }
    lappend elements [metal 1 0 2.6 6.2 2.9]
    return $elements
}

test rules-core-size {a core-sized layout is measured in well under a minute} -body {
    set top {}
    for {set row 0} {$row < 12} {incr row} {
        set y [expr {$row * 16.0}]
        set pmos [expr {$row % 2}]
        for {set column 0} {$column < 10} {incr column} {
            lappend top [gds_sref [expr {$pmos ? "pfet" : "nfet"}] [expr {$column * 19.0}] [expr {$y + 4}]]
        }
        lappend top [activ 0 [expr {$y + 1}] 190 [expr {$y + 1.6}]] [metal 1 0 [expr {$y + 0.5}] 190 [expr {$y + 2.1}]]
        if {$pmos} {
            lappend top [nwell -2 [expr {$y + 0.5}] 192 [expr {$y + 15.5}]]
        } else {
            lappend top [psd -0.2 [expr {$y + 0.8}] 190.2 [expr {$y + 1.8}]]
        }
    }
    for {set i 0} {$i < 300} {incr i} {
        set x [expr {1 + $i * 0.63}]
        for {set j 0} {$j < 6} {incr j} {
            lappend top [metal 2 $x [expr {$j * 32 + 1}] [expr {$x + 0.2}] [expr {$j * 32 + 30}]]
        }
    }
    for {set i 0} {$i < 250} {incr i} {
        set y [expr {1 + $i * 0.62}]
        for {set j 0} {$j < 4} {incr j} {
            lappend top [metal 3 [expr {$j * 48 + 1}] $y [expr {$j * 48 + 46}] [expr {$y + 0.4}]]
        }
    }
    set path [write_layout core_size [list nfet [core_device 0] pfet [core_device 1] top $top]]
    set start [clock milliseconds]
    set result [measure_rules $path]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "core-size layout measured in $seconds s"
    list [format %.3f [dict get $result tie_distance_um]] [dict get $result wide_spacing_metal3] \
        [dict get $result wide_spacing_violations] [expr {$seconds < 20}]
} -result {4.400 996 996 1}

# PORTS
# A cell with labels A and B on Metal1 in its top cell, and one label C in a placed subcell.
proc labelled {name} {
    set inner [list [gds_text 8 0 0 C]]
    set top [list [gds_text 8 1 1 a] [gds_text 8 2 2 B] [gds_sref inner 5 5]]
    return [write_layout $name [list top $top inner $inner]]
}

proc netlist {name text} {
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test ports-labelled {every port of the extracted cell has a label in the top cell} -body {
    check_ports [labelled ports_ok] [netlist ports_ok ".subckt top A\n+ B\nX0 A B 0 0 sg13_lv_nmos\n.ends"]
} -result 2

test ports-missing {a port labelled only in a subcell is missing} -body {
    fails {check_ports [labelled ports_missing] [netlist ports_missing ".subckt top A B C\n.ends"]} \
        {*no label for the ports C of*}
} -result failed

test ports-other-cell {a netlist of another cell fails} -body {
    fails {check_ports [labelled ports_other] [netlist ports_other ".subckt other A B\n.ends"]} \
        {*has no subcircuit top*}
} -result failed

test ports-no-netlist {a missing netlist fails} -body {
    fails {check_ports [labelled ports_none] [file join $scratch none.spice]} {no netlist file*}
} -result failed

cleanupTests
