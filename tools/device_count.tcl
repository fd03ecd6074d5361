# Counts the transistors, poly resistors and antenna diodes of an extracted cell against its schematic.
# Every unit, finger and dummy must stay its own device, because copies that the extraction
# folds into one instance (m, nf or a summed width) would share one mismatch draw.

proc read_text {path} {
    if {![file readable $path] || ![file isfile $path]} {
        error "device_count: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# NETLIST LINES
# Continuations are joined, and only the body of the named subcircuit is kept when one is named.
proc netlist_lines {text {cell ""}} {
    regsub -all {\n\+} $text { } text
    set lines {}
    set inside [expr {$cell eq ""}]
    set found [expr {$cell eq ""}]
    foreach line [split $text \n] {
        set words [string tolower [string trim $line]]
        if {$cell ne "" && [string match ".subckt $cell *" "$words "]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && $cell ne "" && [string match ".ends*" $words]} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend lines [string trim $line]
        }
    }
    if {!$found} {
        error "device_count: no subcircuit $cell"
    }
    return $lines
}

# DEVICES
# Returns the instance count and the unit count (m times fingers) of the MOS devices, poly
# resistors and antenna diodes. Other resistors and capacitors are wiring.
proc devices {lines} {
    set instances 0
    set units 0
    foreach line $lines {
        if {![regexp -nocase {^[xm]} $line]} {
            continue
        }
        set model [lsearch -inline -regexp [string tolower $line] {^(sg13_(lv|hv)_(nmos|pmos)|rppd|rsil|rhigh|dantenna|dpantenna)$}]
        if {$model eq ""} {
            error "device_count: not a MOS device, poly resistor or antenna diode: $line"
        }
        set multiple 1
        foreach key {m nf ng} {
            if {[regexp -nocase "\\s$key=(\[0-9.\]+)" $line -> value]} {
                set multiple [expr {$multiple * $value}]
            }
        }
        incr instances
        set units [expr {$units + $multiple}]
    }
    return [list $instances $units]
}

# The error counts the schematic devices that do not stand as an extracted device of their
# own: instances lost or gained, or units folded into one instance by m or fingers, whichever
# is more. A width summed over merged devices shows as a lost instance.
proc device_count {extracted cell schematics} {
    lassign [devices [netlist_lines [read_text $extracted] $cell]] instances units
    set wanted 0
    foreach path $schematics {
        lassign [devices [netlist_lines [read_text $path]]] count
        incr wanted $count
    }
    if {$wanted == 0} {
        error "device_count: the schematic has no MOS device or poly resistor"
    }
    set folded [expr {round($units) - $instances}]
    set error [expr {max(abs($wanted - $instances), $folded)}]
    return [list $instances $wanted $error]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh tools/device_count.tcl EXTRACTED CELL SCHEMATIC ..."
        exit 2
    }
    try {
        lassign [device_count [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]] \
            instances wanted error
    } on error message {
        puts stderr $message
        exit 1
    }
    puts "extracted_devices = $instances"
    puts "schematic_devices = $wanted"
    puts "device_count_error = $error"
}
