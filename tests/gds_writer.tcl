proc gds_record {type kind {payload ""}} {
    return [binary format Sucucu [expr {4 + [string length $payload]}] $type $kind]$payload
}

proc gds_real8_bytes {value} {
    if {$value == 0} {
        return [binary format x8]
    }
    set sign 0
    if {$value < 0} {
        set sign 0x80
        set value [expr {-$value}]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 72057594037927936.0))}]
    return [binary format c [expr {$sign | $exponent}]][string range [binary format W $mantissa] 1 end]
}

proc gds_string {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

# um to 1 nm database units
proc gds_dbu {value} {
    return [expr {round($value * 1000.0)}]
}

proc gds_xy {points} {
    return [gds_record 0x10 3 [binary format I* [lmap value $points {gds_dbu $value}]]]
}

proc gds_polygon {layer datatype points} {
    lappend points [lindex $points 0] [lindex $points 1]
    return [gds_record 0x08 0][gds_record 0x0D 2 [binary format S $layer]][gds_record 0x0E 2 [binary format S $datatype]][gds_xy $points][gds_record 0x11 0]
}

proc gds_rect {layer datatype x1 y1 x2 y2} {
    return [gds_polygon $layer $datatype [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]]
}

proc gds_path {layer datatype width points {type 0}} {
    return [gds_record 0x09 0][gds_record 0x0D 2 [binary format S $layer]][gds_record 0x0E 2 [binary format S $datatype]][gds_record 0x21 2 [binary format S $type]][gds_record 0x0F 3 [binary format I [gds_dbu $width]]][gds_xy $points][gds_record 0x11 0]
}

proc gds_text {layer x y text} {
    return [gds_record 0x0C 0][gds_record 0x0D 2 [binary format S $layer]][gds_record 0x16 2 [binary format S 0]][gds_xy [list $x $y]][gds_record 0x19 6 [gds_string $text]][gds_record 0x11 0]
}

# options: -reflect 0/1, -angle DEGREES, -mag FACTOR
proc gds_transform {options} {
    set flags 0
    set records {}
    foreach {option value} $options {
        switch -- $option {
            -reflect {if {$value} {set flags 0x8000}}
            -angle {append records [gds_record 0x1C 5 [gds_real8_bytes $value]]}
            -mag {append records [gds_record 0x1B 5 [gds_real8_bytes $value]]}
        }
    }
    if {$flags == 0 && $records eq ""} {
        return ""
    }
    return [gds_record 0x1A 1 [binary format S $flags]]$records
}

proc gds_sref {cell x y args} {
    return [gds_record 0x0A 0][gds_record 0x12 6 [gds_string $cell]][gds_transform $args][gds_xy [list $x $y]][gds_record 0x11 0]
}

proc gds_aref {cell columns rows x y column_pitch row_pitch args} {
    set points [list $x $y [expr {$x + $columns * $column_pitch}] $y $x [expr {$y + $rows * $row_pitch}]]
    return [gds_record 0x0B 0][gds_record 0x12 6 [gds_string $cell]][gds_transform $args][gds_record 0x13 2 [binary format SS $columns $rows]][gds_xy $points][gds_record 0x11 0]
}

# cells: name and list of elements, each element the bytes of its records
proc gds_stream {cells} {
    set time [binary format S12 {2025 1 1 0 0 0 2025 1 1 0 0 0}]
    set data [gds_record 0x00 2 [binary format S 600]]
    append data [gds_record 0x01 2 $time]
    append data [gds_record 0x02 6 [gds_string test]]
    append data [gds_record 0x03 5 [gds_real8_bytes 1e-3][gds_real8_bytes 1e-9]]
    foreach {name elements} $cells {
        append data [gds_record 0x05 2 $time]
        append data [gds_record 0x06 6 [gds_string $name]]
        append data [join $elements ""]
        append data [gds_record 0x07 0]
    }
    append data [gds_record 0x04 0]
    return $data
}

proc gds_write {path cells} {
    set channel [open $path wb]
    puts -nonewline $channel [gds_stream $cells]
    close $channel
    return $path
}
