# Reads a macro's LEF abstract as Magic writes it: the outline, each pin's direction, use, layer and
# antenna areas, and the obstruction rectangles of each layer. Prints the input pins' antenna areas
# and the layers obstructed over the whole outline.

proc lef_number {word line} {
    if {![string is double -strict $word]} {
        error "a LEF line holds a word that is not a number: $line"
    }
    return $word
}

proc lef_read {path} {
    if {![file isfile $path]} {
        error "there is no LEF file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set macro ""
    set section ""
    set pin ""
    set layer ""
    set pins [dict create]
    set obstructions [dict create]
    set ended 0
    foreach line [split $text \n] {
        set words [regsub -all {\s*;\s*$} [string trim $line] ""]
        if {$words eq ""} {
            continue
        }
        set key [lindex $words 0]
        switch -- $key {
            VERSION - NOWIREEXTENSIONATPIN - DIVIDERCHAR - BUSBITCHARS - CLASS - FOREIGN - ORIGIN - USE -
            DIRECTION - SHAPE - ANTENNAGATEAREA - ANTENNADIFFAREA - SIZE - LAYER - RECT {}
            MACRO { set macro [lindex $words 1] }
            PIN {
                set pin [lindex $words 1]
                set section pin
                dict set pins $pin [dict create direction "" use "" gate 0.0 diff 0.0 layers {}]
            }
            PORT { set section port }
            OBS { set section obs }
            END {
                switch -- [lindex $words 1] {
                    "" {
                        set section [expr {$section eq "port" ? "pin" : ""}]
                    }
                    LIBRARY { set ended 1 }
                    default {
                        if {[lindex $words 1] eq $pin} {
                            set pin ""
                        }
                        set section ""
                    }
                }
            }
            default {
                error "a line of $path cannot be read: $line"
            }
        }
        switch -- $key {
            SIZE {
                if {[llength $words] != 4 || [lindex $words 2] ne "BY"} {
                    error "a line of $path cannot be read: $line"
                }
                set size [list [lef_number [lindex $words 1] $line] [lef_number [lindex $words 3] $line]]
            }
            DIRECTION - USE {
                if {$section eq "pin"} {
                    dict set pins $pin [string tolower $key] [string tolower [lindex $words 1]]
                }
            }
            ANTENNAGATEAREA - ANTENNADIFFAREA {
                set area [lef_number [lindex $words 1] $line]
                set name [expr {$key eq "ANTENNAGATEAREA" ? "gate" : "diff"}]
                dict set pins $pin $name [expr {[dict get $pins $pin $name] + $area}]
            }
            LAYER {
                set layer [lindex $words 1]
                if {$section eq "port"} {
                    dict set pins $pin layers [lsort -unique [concat [dict get $pins $pin layers] $layer]]
                }
            }
            RECT {
                if {[llength $words] != 5} {
                    error "a line of $path cannot be read: $line"
                }
                set box {}
                foreach word [lrange $words 1 end] {
                    lappend box [lef_number $word $line]
                }
                if {$section eq "obs"} {
                    dict lappend obstructions $layer $box
                }
            }
        }
    }
    if {$macro eq "" || ![info exists size]} {
        error "the LEF file $path has no macro with a size"
    }
    if {!$ended} {
        error "the LEF file $path is cut short"
    }
    return [dict create macro $macro size $size pins $pins obstructions $obstructions]
}

# Layers whose obstruction alone holds a rectangle over the whole outline
proc lef_covered_layers {lef} {
    lassign [dict get $lef size] width height
    set covered {}
    dict for {layer boxes} [dict get $lef obstructions] {
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            if {$x1 <= 0 && $y1 <= 0 && $x2 >= $width && $y2 >= $height} {
                lappend covered $layer
                break
            }
        }
    }
    return $covered
}

proc lef_input_table {lef} {
    set lines {}
    dict for {name pin} [dict get $lef pins] {
        if {[dict get $pin direction] eq "input"} {
            lappend lines [format "%-6s %-10s gate %8.4f um2  diffusion %7.4f um2" $name \
                [join [dict get $pin layers] ,] [dict get $pin gate] [dict get $pin diff]]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/lef_pins.tcl MACRO.lef"
        exit 2
    }
    if {[catch {set lef [lef_read [lindex $argv 0]]} message]} {
        puts stderr "lef_pins: $message"
        exit 1
    }
    puts [lef_input_table $lef]
    puts "obstructed over the whole outline: [join [lef_covered_layers $lef] {, }]"
}
