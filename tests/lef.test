package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools lef_pins.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory lef]

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return failed
}

proc write_lef {name text} {
    set path [file join $::scratch $name.lef]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A macro of 20 by 10 um with an input and an output pin. Metal5 holds one obstruction over the whole
# outline, TopMetal1 two halves that cover it only together, and Metal4 a partial one.
proc small_lef {} {
    return {
        VERSION 5.7 ;
          NOWIREEXTENSIONATPIN ON ;
          DIVIDERCHAR "/" ;
          BUSBITCHARS "[]" ;
        MACRO two_pins
          CLASS BLOCK ;
          FOREIGN two_pins ;
          ORIGIN 0.000 0.000 ;
          SIZE 20.000 BY 10.000 ;
          PIN A
            DIRECTION INPUT ;
            USE SIGNAL ;
            ANTENNAGATEAREA 0.254000 ;
            ANTENNADIFFAREA 0.202500 ;
            PORT
              LAYER Metal4 ;
                RECT 4.850 9.700 5.150 10.000 ;
            END
          END A
          PIN Y
            DIRECTION OUTPUT ;
            USE SIGNAL ;
            ANTENNADIFFAREA 0.340000 ;
            PORT
              LAYER Metal3 ;
                RECT 14.850 9.700 15.150 10.000 ;
            END
          END Y
          OBS
              LAYER Metal4 ;
                RECT 0.000 0.000 20.000 9.400 ;
              LAYER Metal5 ;
                RECT 0.000 0.000 20.000 10.000 ;
              LAYER TopMetal1 ;
                RECT 0.000 0.000 10.000 10.000 ;
                RECT 10.000 0.000 20.000 10.000 ;
          END
        END two_pins
        END LIBRARY
    }
}

# READING
test read-pins {pins keep their direction, layer and both antenna areas} -body {
    set lef [lef_read [write_lef two_pins [small_lef]]]
    set a [dict get $lef pins A]
    set y [dict get $lef pins Y]
    list [dict get $lef size] [dict get $a direction] [dict get $a layers] [dict get $a gate] [dict get $a diff] \
        [dict get $y direction] [dict get $y gate] [dict get $y diff]
} -result {{20.000 10.000} input Metal4 0.254 0.2025 output 0.0 0.34}

test read-table {the table lists input pins only, with both areas} -body {
    lef_input_table [lef_read [write_lef two_pins [small_lef]]]
} -result "A      Metal4     gate   0.2540 um2  diffusion  0.2025 um2"

test read-garbled {an area that is not a number fails} -body {
    fails {lef_read [write_lef garbled [string map {0.254000 0,254} [small_lef]]]} {*not a number*}
} -result failed

test read-unknown {a line of an unknown kind fails} -body {
    fails {lef_read [write_lef unknown [string map {"CLASS BLOCK ;" "CLASS BLOCK ;\n  SYMMETRY X Y ;"} [small_lef]]]} \
        {*cannot be read*}
} -result failed

test read-cut {a file without its closing line fails} -body {
    fails {lef_read [write_lef cut [string map {"END LIBRARY" ""} [small_lef]]]} {*cut short}
} -result failed

test read-missing {a missing file fails} -body {
    fails {lef_read [file join $cases none.lef]} {there is no LEF file*}
} -result failed

# OBSTRUCTIONS
test covered-layers {only a single rectangle over the whole outline covers a layer} -body {
    lef_covered_layers [lef_read [write_lef two_pins [small_lef]]]
} -result Metal5

test covered-order {the covering rectangle is found before or after a partial one} -body {
    set partial_first [string map {"RECT 0.000 0.000 20.000 10.000 ;" "RECT 0.000 0.000 20.000 9.000 ;\n        RECT 0.000 0.000 20.000 10.000 ;"} [small_lef]]
    set partial_last [string map {"RECT 0.000 0.000 20.000 10.000 ;" "RECT 0.000 0.000 20.000 10.000 ;\n        RECT 0.000 0.000 20.000 9.000 ;"} [small_lef]]
    list [lef_covered_layers [lef_read [write_lef first $partial_first]]] \
        [lef_covered_layers [lef_read [write_lef last $partial_last]]]
} -result {Metal5 Metal5}

# THE MACRO'S OWN LEF
# Built by make layout. No top-level line may cross the macro on any routing layer.
set macro_lef [file join $root build layout luzar_analog.lef]

test macro-obstructions {Metal5, TopMetal1 and TopMetal2 are each obstructed over the whole macro} -body {
    set covered [lef_covered_layers [lef_read $macro_lef]]
    set missing {}
    foreach layer {Metal5 TopMetal1 TopMetal2} {
        if {$layer ni $covered} {
            lappend missing $layer
        }
    }
    set missing
} -result {}

test macro-protected-inputs {every input pin that reaches a gate also carries a diode's diffusion} -body {
    set bare {}
    dict for {name pin} [dict get [lef_read $macro_lef] pins] {
        if {[dict get $pin direction] eq "input" && [dict get $pin gate] > 0 && [dict get $pin diff] == 0} {
            lappend bare $name
        }
    }
    set bare
} -result {}

cleanupTests
