package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools device_count.tcl]
set scratch [makeDirectory device_count]
set schematic [file join $root tests cases count_schematic.spice]

proc extracted {name edits} {
    set channel [open [file join $::root tests cases count_drawn.spice] r]
    set text [read $channel]
    close $channel
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "edit not found: $from"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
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

# COUNTS
test count-matched {four units, each its own device, with continuation lines} -body {
    device_count [extracted matched {}] unit_pair [list $schematic]
} -result {4 4 0}

test count-folded-m {two units folded into one instance by m} -body {
    set path [extracted folded-m [list "\nX2 A G VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u\n+ w=1u l=40u" "" \
        "X0 A G VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=40u" \
        "X0 A G VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=40u m=2"]]
    device_count $path unit_pair [list $schematic]
} -result {3 4 1}

test count-folded-width {two units merged into one instance of twice the width} -body {
    set path [extracted folded-width [list "\nX2 A G VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u\n+ w=1u l=40u" "" \
        "as=0.34p ps=2.68u w=1u l=40u\nX1" "as=0.34p ps=2.68u w=2u l=40u\nX1"]]
    device_count $path unit_pair [list $schematic]
} -result {3 4 1}

test count-folded-fingers {two units drawn as one device of two fingers} -body {
    set path [extracted folded-fingers [list "\nX2 A G VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u\n+ w=1u l=40u" "" \
        "X3 B G VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=40u" \
        "X3 B G VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=40u nf=2"]]
    device_count $path unit_pair [list $schematic]
} -result {3 4 1}

test count-two-lost {two units lost is twice one} -body {
    set path [extracted two-lost [list "\nX2 A G VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u\n+ w=1u l=40u" "" \
        "\nX3 B G VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=40u" ""]]
    device_count $path unit_pair [list $schematic]
} -result {2 4 2}

test count-extra {an extracted device more than the schematic counts as well} -body {
    set path [extracted extra [list "C0 A VSS 1.2f" "X4 A A VSS VSS sg13_lv_nmos w=1u l=1u\nC0 A VSS 1.2f"]]
    device_count $path unit_pair [list $schematic]
} -result {5 4 1}

test count-resistors {poly resistor units count as devices, and a lost one is missed} -body {
    set schematic_path [file join $scratch resistor_schematic.spice]
    set channel [open $schematic_path w]
    puts $channel ".subckt unit_pair A B VSS G\nXR1 A B VSS rppd w=0.5e-6 l=27.5e-6 m=1 b=0\nXR2 B VSS VSS rppd w=0.5e-6 l=27.5e-6 m=1 b=0"
    puts $channel "XM1 A G VSS VSS sg13_lv_nmos w=1u l=40u\nXM2 A G VSS VSS sg13_lv_nmos w=1u l=40u\nXM3 B B VDD VDD sg13_lv_pmos w=2u l=8u"
    puts $channel "XM4 B G VSS VSS sg13_lv_nmos w=1u l=40u\n.ends"
    close $channel
    set path [extracted resistors [list "C0 A VSS 1.2f" "X5 A B VSS rppd w=0.5u l=27.5u\nC0 A VSS 1.2f"]]
    list [device_count $path unit_pair [list $schematic_path]] [device_count [extracted no-resistor {}] unit_pair [list $schematic_path]]
} -result {{5 6 1} {4 6 2}}

# A diode dropped from the layout is a lost device, and one more in the layout is an extra one.
test count-diodes {antenna diodes count as devices, lost or added} -body {
    set schematic_path [file join $scratch diode_schematic.spice]
    set channel [open $schematic_path w]
    puts $channel ".subckt unit_pair A B VSS G\nXD1 VSS G dantenna l=0.45u w=0.45u"
    puts $channel "XM1 A G VSS VSS sg13_lv_nmos w=1u l=40u\nXM2 A G VSS VSS sg13_lv_nmos w=1u l=40u\nXM3 B B VDD VDD sg13_lv_pmos w=2u l=8u"
    puts $channel "XM4 B G VSS VSS sg13_lv_nmos w=1u l=40u\n.ends"
    close $channel
    set with [extracted diode [list "C0 A VSS 1.2f" "X5 VSS G dantenna l=0.45u w=0.45u\nC0 A VSS 1.2f"]]
    set twice [extracted diodes [list "C0 A VSS 1.2f" "X5 VSS G dantenna l=0.45u w=0.45u\nX6 VSS A dantenna l=0.45u w=0.45u\nC0 A VSS 1.2f"]]
    list [device_count $with unit_pair [list $schematic_path]] [device_count [extracted no-diode {}] unit_pair [list $schematic_path]] \
        [device_count $twice unit_pair [list $schematic_path]]
} -result {{5 5 0} {4 5 1} {6 5 1}}

# The other subcircuit in the file holds a device too, and must not be counted.
test count-named-cell {only the named subcircuit is counted} -body {
    lindex [device_count [extracted named {}] other [list $schematic]] 0
} -result 1

# FAILURES
test count-missing {a missing extracted netlist fails} -body {
    fails {device_count [file join $scratch none.spice] unit_pair [list $schematic]} {*cannot read*}
} -result failed

test count-no-cell {a netlist without the cell fails} -body {
    fails {device_count [extracted no-cell {}] luzar_core [list $schematic]} {*no subcircuit luzar_core*}
} -result failed

test count-garbled {a device line with an unknown model fails} -body {
    set path [extracted garbled [list "VDD sg13_lv_pmos ad=0.68p" "VDD sg13_lv_pmo ad=0.68p"]]
    fails {device_count $path unit_pair [list $schematic]} {*not a MOS device*}
} -result failed

test count-empty-schematic {a schematic without devices fails} -body {
    set empty [file join $scratch no_devices.spice]
    set channel [open $empty w]
    puts $channel ".subckt unit_pair A\n.ends"
    close $channel
    fails {device_count [extracted empty {}] unit_pair [list $empty]} {*no MOS device*}
} -result failed

cleanupTests
