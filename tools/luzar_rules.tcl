# LAYER MAP
# SG13G2 drawing layers (libs.tech/klayout/tech/sg13g2.lyp, magic cifoutput)
set rules_layers {
    activ       1/0
    nsd         7/0
    nsd_block   7/21
    psd         14/0
    ind         27/0
    nwell       31/0
    pwell       46/0
    pwell_block 46/21
    metal1      8/0
    metal2      10/0
    metal3      30/0
    metal4      50/0
    metal5      67/0
    topmetal2   134/0
}

# WIDE-LINE RULES
# layer, rule, width above, parallel run above, minimum space (um)
set rules_wide {
    metal1    M1.e   0.3   1.0  0.22
    metal1    M1.f  10.0  10.0  0.6
    metal2    M2.e   0.39  1.0  0.24
    metal2    M2.f  10.0  10.0  0.6
    metal3    M3.e   0.39  1.0  0.24
    metal3    M3.f  10.0  10.0  0.6
    metal4    M4.e   0.39  1.0  0.24
    metal4    M4.f  10.0  10.0  0.6
    metal5    M5.e   0.39  1.0  0.24
    metal5    M5.f  10.0  10.0  0.6
    topmetal2 TM2.bR 5.0  50.0  5.0
}
set rules_tie_limit 20.0

# GDS STREAM
set gds_names {
    HEADER BGNLIB LIBNAME UNITS ENDLIB BGNSTR STRNAME ENDSTR BOUNDARY PATH SREF AREF TEXT LAYER
    DATATYPE WIDTH XY ENDEL SNAME COLROW TEXTNODE NODE TEXTTYPE PRESENTATION SPACING STRING STRANS
    MAG ANGLE UINTEGER USTRING REFLIBS FONTS PATHTYPE GENERATIONS ATTRTABLE STYPTABLE STRTYPE
    ELFLAGS ELKEY LINKTYPE LINKKEYS NODETYPE PROPATTR PROPVALUE BOX BOXTYPE PLEX BGNEXTN ENDEXTN
    TAPENUM TAPECODE STRCLASS RESERVED FORMAT MASK ENDMASKS LIBDIRSIZE SRFNAME LIBSECUR
}

# data type and body size in bytes of each record that is read (*N: any positive multiple of N)
set gds_formats {
    HEADER {2 2} BGNLIB {2 24} LIBNAME {6 *1} UNITS {5 16} ENDLIB {0 0}
    BGNSTR {2 24} STRNAME {6 *1} ENDSTR {0 0} BOUNDARY {0 0} PATH {0 0} SREF {0 0}
    AREF {0 0} TEXT {0 0} NODE {0 0} BOX {0 0} LAYER {2 2} DATATYPE {2 2} BOXTYPE {2 2}
    TEXTTYPE {2 2} NODETYPE {2 2} WIDTH {3 4} XY {3 *8} ENDEL {0 0} SNAME {6 *1} COLROW {2 4}
    STRANS {1 2} MAG {5 8} ANGLE {5 8} PATHTYPE {2 2} BGNEXTN {3 4} ENDEXTN {3 4}
}

proc gds_real8 {bytes} {
    binary scan $bytes cucu7 first rest
    set mantissa 0
    foreach byte $rest {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set value [expr {$mantissa / 72057594037927936.0 * 16.0 ** (($first & 0x7f) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

proc read_gds {path} {
    global gds_names gds_formats
    if {![file exists $path]} {
        error "no GDS file at $path"
    }
    if {![file isfile $path] || [catch {open $path rb} channel]} {
        error "cannot read $path"
    }
    set data [read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        error "$path is empty"
    }

    set position 0
    set state start
    set units {}
    set cells [dict create]
    set cell {}
    set elements {}
    set element {}
    while 1 {
        if {$position + 4 > $size} {
            error "$path is truncated: the stream ends at byte $size without ENDLIB"
        }
        binary scan $data @${position}Sucucu length type kind
        set at $position
        if {$state eq "start" && ($length != 6 || $type != 0)} {
            error "$path is not a GDSII stream (no HEADER record)"
        }
        if {$length < 4 || $length % 2} {
            error "$path is garbled: record length $length at byte $at"
        }
        if {$position + $length > $size} {
            error "$path is truncated: a record of $length bytes at byte $at runs past the end"
        }
        if {$type >= [llength $gds_names]} {
            error "$path is garbled: unknown record type $type at byte $at"
        }
        set name [lindex $gds_names $type]
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length

        # record format
        if {[dict exists $gds_formats $name]} {
            lassign [dict get $gds_formats $name] want expected
            set bytes [expr {$length - 4}]
            if {[string index $expected 0] eq "*"} {
                set ok [expr {$bytes > 0 && $bytes % [string range $expected 1 end] == 0}]
            } else {
                set ok [expr {$bytes == $expected}]
            }
            if {$kind != $want || !$ok} {
                error "$path is garbled: $name record of data type $kind with $bytes bytes at byte $at"
            }
        }

        switch -- $state {
            start {
                set state header
            }
            header {
                if {$name ne "BGNLIB"} {
                    error "$path is garbled: $name at byte $at where BGNLIB was expected"
                }
                set state library
            }
            library {
                switch -- $name {
                    UNITS {
                        set units [list [gds_real8 [string range $body 0 7]] [gds_real8 [string range $body 8 15]]]
                    }
                    BGNSTR {
                        set state cellname
                    }
                    ENDLIB {
                        break
                    }
                    LIBNAME - REFLIBS - FONTS - ATTRTABLE - GENERATIONS - FORMAT - MASK - ENDMASKS -
                    LIBDIRSIZE - SRFNAME - LIBSECUR {}
                    default {
                        error "$path is garbled: $name at byte $at outside a cell"
                    }
                }
            }
            cellname {
                if {$name ne "STRNAME"} {
                    error "$path is garbled: $name at byte $at where STRNAME was expected"
                }
                set cell [string trimright $body \0]
                if {[dict exists $cells $cell]} {
                    error "$path holds cell $cell twice"
                }
                set elements {}
                set state cell
            }
            cell {
                switch -- $name {
                    BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                        set element [dict create kind [string tolower $name] at $at reflect 0 angle 0.0 \
                            mag 1.0 absolute 0 pathtype 0 width 0 begin 0 end 0]
                        set state element
                    }
                    ENDSTR {
                        dict set cells $cell $elements
                        set state library
                    }
                    STRCLASS {}
                    default {
                        error "$path is garbled: $name at byte $at between elements of cell $cell"
                    }
                }
            }
            element {
                switch -- $name {
                    LAYER {
                        binary scan $body S value
                        dict set element layer $value
                    }
                    DATATYPE - BOXTYPE - TEXTTYPE - NODETYPE {
                        binary scan $body S value
                        dict set element datatype $value
                    }
                    XY {
                        binary scan $body I* numbers
                        dict set element xy $numbers
                    }
                    WIDTH {
                        binary scan $body I value
                        dict set element width $value
                    }
                    PATHTYPE {
                        binary scan $body S value
                        dict set element pathtype $value
                    }
                    BGNEXTN {
                        binary scan $body I value
                        dict set element begin $value
                    }
                    ENDEXTN {
                        binary scan $body I value
                        dict set element end $value
                    }
                    SNAME {
                        dict set element sname [string trimright $body \0]
                    }
                    COLROW {
                        binary scan $body SS columns rows
                        dict set element columns $columns
                        dict set element rows $rows
                    }
                    STRANS {
                        binary scan $body Su flags
                        dict set element reflect [expr {($flags & 0x8000) != 0}]
                        dict set element absolute [expr {($flags & 0x0006) != 0}]
                    }
                    MAG {
                        dict set element mag [gds_real8 $body]
                    }
                    ANGLE {
                        dict set element angle [gds_real8 $body]
                    }
                    ENDEL {
                        lappend elements $element
                        set state cell
                    }
                    STRING {
                        dict set element text [string trimright $body \0]
                    }
                    ELFLAGS - PLEX - PROPATTR - PROPVALUE - PRESENTATION {}
                    default {
                        error "$path is garbled: $name at byte $at inside an element of cell $cell"
                    }
                }
            }
        }
    }

    if {[llength $units] != 2 || [lindex $units 1] <= 0} {
        error "$path has no UNITS record"
    }
    if {[dict size $cells] == 0} {
        error "$path holds no cell"
    }
    return [dict create path $path dbu_um [expr {[lindex $units 1] * 1e6}] cells $cells]
}

# FLATTENING
# Coordinates are kept as integers in half database units, so that half a path width or
# half a rule width stays exact.

proc polygon_rects {points where} {
    if {[llength $points] < 8 || [llength $points] % 2} {
        error "$where: a polygon needs at least 4 points"
    }
    if {[lindex $points 0] != [lindex $points end-1] || [lindex $points 1] != [lindex $points end]} {
        lappend points [lindex $points 0] [lindex $points 1]
    }

    set vertical {}
    set ys {}
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        if {$xa != $xb && $ya != $yb} {
            error "$where: non-Manhattan edge from ([expr {$xa / 2}], [expr {$ya / 2}]) to ([expr {$xb / 2}], [expr {$yb / 2}])"
        }
        if {$xa == $xb && $ya != $yb} {
            lappend vertical [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
            lappend ys $ya $yb
        }
    }
    set ys [lsort -integer -unique $ys]
    if {[llength $ys] == 2 && [llength $vertical] == 2} {
        set xs [lsort -integer [list [lindex $vertical 0 0] [lindex $vertical 1 0]]]
        if {[lindex $xs 0] == [lindex $xs 1]} {
            return {}
        }
        return [list [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]]
    }

    # even-odd fill, one band per pair of vertex heights
    set rects {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set xs {}
        foreach edge $vertical {
            lassign $edge x bottom top
            if {$bottom <= $low && $top >= $high} {
                lappend xs $x
            }
        }
        foreach {left right} [lsort -integer $xs] {
            if {$left < $right} {
                lappend rects [list $left $low $right $high]
            }
        }
    }
    return $rects
}

proc path_rects {element where} {
    set width [dict get $element width]
    set type [dict get $element pathtype]
    if {$width < 0} {
        error "$where: absolute path width is not handled"
    }
    if {$type ni {0 2 4}} {
        error "$where: path type $type has round or unknown ends"
    }
    set half $width   ;# in half units
    switch -- $type {
        0 {set ends {0 0}}
        2 {set ends [list $half $half]}
        4 {set ends [list [expr {2 * [dict get $element begin]}] [expr {2 * [dict get $element end]}]]}
    }
    if {$width == 0} {
        return {}
    }

    set points {}
    foreach {x y} [dict get $element xy] {
        set x [expr {2 * $x}]
        set y [expr {2 * $y}]
        if {[llength $points] && [lindex $points end-1] == $x && [lindex $points end] == $y} {
            continue
        }
        lappend points $x $y
    }
    set segments [expr {[llength $points] / 2 - 1}]
    set rects {}
    for {set i 0} {$i < $segments} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            error "$where: non-Manhattan path segment from ([expr {$xa / 2}], [expr {$ya / 2}]) to ([expr {$xb / 2}], [expr {$yb / 2}])"
        }
        set start [expr {$i == 0 ? [lindex $ends 0] : $half}]
        set stop [expr {$i == $segments - 1 ? [lindex $ends 1] : $half}]
        if {$ya == $yb} {
            set sign [expr {$xb > $xa ? 1 : -1}]
            set xa [expr {$xa - $sign * $start}]
            set xb [expr {$xb + $sign * $stop}]
            set rect [list [expr {min($xa, $xb)}] [expr {$ya - $half}] [expr {max($xa, $xb)}] [expr {$ya + $half}]]
        } else {
            set sign [expr {$yb > $ya ? 1 : -1}]
            set ya [expr {$ya - $sign * $start}]
            set yb [expr {$yb + $sign * $stop}]
            set rect [list [expr {$xa - $half}] [expr {min($ya, $yb)}] [expr {$xa + $half}] [expr {max($ya, $yb)}]]
        }
        if {[lindex $rect 0] < [lindex $rect 2] && [lindex $rect 1] < [lindex $rect 3]} {
            lappend rects $rect
        }
    }
    return $rects
}

proc placement_matrix {element where} {
    if {[dict get $element absolute]} {
        error "$where: absolute magnification or rotation is not handled"
    }
    set mag [dict get $element mag]
    if {abs($mag - 1.0) > 1e-12} {
        error "$where: magnification $mag is not handled"
    }
    set quarters [expr {[dict get $element angle] / 90.0}]
    if {abs($quarters - round($quarters)) > 1e-9} {
        error "$where: rotation by [dict get $element angle] degrees is not Manhattan"
    }
    switch -- [expr {round($quarters) % 4}] {
        0 {set matrix {1 0 0 1}}
        1 {set matrix {0 -1 1 0}}
        2 {set matrix {-1 0 0 -1}}
        3 {set matrix {0 1 -1 0}}
    }
    if {[dict get $element reflect]} {
        lassign $matrix a b c d
        set matrix [list $a [expr {-$b}] $c [expr {-$d}]]
    }
    return $matrix
}

proc transform_rects {rects matrix dx dy} {
    lassign $matrix a b c d
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set u1 [expr {$a * $x1 + $b * $y1 + $dx}]
        set v1 [expr {$c * $x1 + $d * $y1 + $dy}]
        set u2 [expr {$a * $x2 + $b * $y2 + $dx}]
        set v2 [expr {$c * $x2 + $d * $y2 + $dy}]
        lappend result [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
    }
    return $result
}

proc flatten_cell {name} {
    upvar #0 flatten_state state
    if {[dict exists $state done $name]} {
        return [dict get $state done $name]
    }
    if {[dict exists $state open $name]} {
        error "cell $name contains itself"
    }
    dict set state open $name 1
    set cells [dict get $state cells]
    set wanted [dict get $state wanted]
    set path [dict get $state path]

    set shapes [dict create]
    foreach element [dict get $cells $name] {
        set kind [dict get $element kind]
        set where "$path, cell $name, $kind at byte [dict get $element at]"
        switch -- $kind {
            boundary - box - path {
                if {![dict exists $element layer] || ![dict exists $element datatype] || ![dict exists $element xy]} {
                    error "$where has no layer, data type or XY"
                }
                set key [dict get $element layer]/[dict get $element datatype]
                if {$key ni $wanted} {
                    continue
                }
                if {$kind eq "path"} {
                    dict lappend shapes $key {*}[path_rects $element $where]
                } else {
                    set points [lmap number [dict get $element xy] {expr {2 * $number}}]
                    dict lappend shapes $key {*}[polygon_rects $points $where]
                }
            }
            sref - aref {
                if {![dict exists $element sname] || ![dict exists $element xy]} {
                    error "$where has no cell name or XY"
                }
                set child [dict get $element sname]
                if {![dict exists $cells $child]} {
                    error "$where places cell $child, which is not in the file"
                }
                set matrix [placement_matrix $element $where]
                set xy [lmap number [dict get $element xy] {expr {2 * $number}}]
                if {$kind eq "sref"} {
                    if {[llength $xy] != 2} {
                        error "$where needs one point"
                    }
                    set origins [list $xy]
                } else {
                    if {[llength $xy] != 6 || ![dict exists $element columns]} {
                        error "$where needs COLROW and three points"
                    }
                    set origins [array_origins $element $xy $where]
                }
                set inner [flatten_cell $child]
                dict for {key rects} $inner {
                    foreach origin $origins {
                        dict lappend shapes $key {*}[transform_rects $rects $matrix {*}$origin]
                    }
                }
            }
        }
    }
    dict unset state open $name
    dict set state done $name $shapes
    return $shapes
}

proc array_origins {element xy where} {
    set columns [dict get $element columns]
    set rows [dict get $element rows]
    if {$columns < 1 || $rows < 1} {
        error "$where has $columns columns and $rows rows"
    }
    lassign $xy x0 y0 xc yc xr yr
    foreach {name total count} [list cx [expr {$xc - $x0}] $columns cy [expr {$yc - $y0}] $columns \
                                    rx [expr {$xr - $x0}] $rows ry [expr {$yr - $y0}] $rows] {
        if {$total % $count} {
            error "$where: array pitch is not a whole number of database units"
        }
        set $name [expr {$total / $count}]
    }
    set origins {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            lappend origins [list [expr {$x0 + $i * $cx + $j * $rx}] [expr {$y0 + $i * $cy + $j * $ry}]]
        }
    }
    return $origins
}

proc flatten_layout {library wanted {top ""}} {
    global flatten_state
    set cells [dict get $library cells]
    if {$top eq ""} {
        set placed [dict create]
        dict for {name elements} $cells {
            foreach element $elements {
                if {[dict exists $element sname]} {
                    dict set placed [dict get $element sname] 1
                }
            }
        }
        set tops [lmap name [dict keys $cells] {expr {[dict exists $placed $name] ? [continue] : $name}}]
        if {[llength $tops] != 1} {
            error "[dict get $library path] has [llength $tops] top cells ([join $tops {, }]): name the one to check"
        }
        set top [lindex $tops 0]
    } elseif {![dict exists $cells $top]} {
        error "[dict get $library path] has no cell $top"
    }
    set flatten_state [dict create cells $cells wanted $wanted path [dict get $library path] done {} open {}]
    set shapes [flatten_cell $top]
    unset flatten_state
    return [list $top $shapes]
}

# REGIONS
# A region is a list of slabs {bottom top intervals}, sorted from the bottom, and each
# interval list {x1 x2 x3 x4 ...} is sorted, with no two intervals touching.

proc append_slab {name bottom top intervals} {
    upvar 1 $name region
    if {![llength $intervals]} {
        return
    }
    if {[llength $region]} {
        lassign [lindex $region end] last_bottom last_top last_intervals
        if {$last_top == $bottom && $last_intervals eq $intervals} {
            lset region end 1 $top
            return
        }
    }
    lappend region [list $bottom $top $intervals]
}

proc merge_spans {rects} {
    set result {}
    foreach rect [lsort -integer -index 0 $rects] {
        set x1 [lindex $rect 0]
        set x2 [lindex $rect 2]
        if {[llength $result] && $x1 <= [lindex $result end]} {
            if {$x2 > [lindex $result end]} {
                lset result end $x2
            }
        } else {
            lappend result $x1 $x2
        }
    }
    return $result
}

proc region_from_rects {rects} {
    set ys {}
    set valid {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $x2 && $y1 < $y2} {
            lappend ys $y1 $y2
            lappend valid $rect
        }
    }
    set ys [lsort -integer -unique $ys]
    set waiting [lsort -integer -index 1 $valid]
    set count [llength $waiting]
    set next 0
    set active {}
    set region {}
    foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
        set active [lmap rect $active {expr {[lindex $rect 3] > $bottom ? $rect : [continue]}}]
        while {$next < $count && [lindex $waiting $next 1] == $bottom} {
            lappend active [lindex $waiting $next]
            incr next
        }
        append_slab region $bottom $top [merge_spans $active]
    }
    return $region
}

proc intervals_op {op first second} {
    switch -- $op {
        and {
            if {![llength $first] || ![llength $second]} {return {}}
        }
        or {
            if {![llength $first]} {return $second}
            if {![llength $second]} {return $first}
        }
        minus {
            if {![llength $first] || ![llength $second]} {return $first}
        }
    }
    set i 0
    set j 0
    set count1 [llength $first]
    set count2 [llength $second]
    set in1 0
    set in2 0
    set open {}
    set result {}
    while {$i < $count1 || $j < $count2} {
        if {$j >= $count2 || ($i < $count1 && [lindex $first $i] <= [lindex $second $j])} {
            set x [lindex $first $i]
        } else {
            set x [lindex $second $j]
        }
        while {$i < $count1 && [lindex $first $i] == $x} {
            set in1 [expr {!$in1}]
            incr i
        }
        while {$j < $count2 && [lindex $second $j] == $x} {
            set in2 [expr {!$in2}]
            incr j
        }
        switch -- $op {
            and {set inside [expr {$in1 && $in2}]}
            or {set inside [expr {$in1 || $in2}]}
            minus {set inside [expr {$in1 && !$in2}]}
        }
        if {$inside} {
            if {$open eq ""} {
                set open $x
            }
        } elseif {$open ne ""} {
            lappend result $open $x
            set open {}
        }
    }
    return $result
}

proc region_op {op first second} {
    set ys {}
    foreach slab $first {
        lappend ys [lindex $slab 0] [lindex $slab 1]
    }
    foreach slab $second {
        lappend ys [lindex $slab 0] [lindex $slab 1]
    }
    set ys [lsort -integer -unique $ys]
    set i 0
    set j 0
    set count1 [llength $first]
    set count2 [llength $second]
    set region {}
    foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
        while {$i < $count1 && [lindex $first $i 1] <= $bottom} {
            incr i
        }
        while {$j < $count2 && [lindex $second $j 1] <= $bottom} {
            incr j
        }
        set a {}
        if {$i < $count1 && [lindex $first $i 0] <= $bottom} {
            set a [lindex $first $i 2]
        }
        set b {}
        if {$j < $count2 && [lindex $second $j 0] <= $bottom} {
            set b [lindex $second $j 2]
        }
        append_slab region $bottom $top [intervals_op $op $a $b]
    }
    return $region
}

proc region_rects {region} {
    set rects {}
    foreach slab $region {
        lassign $slab bottom top intervals
        foreach {x1 x2} $intervals {
            lappend rects [list $x1 $bottom $x2 $top]
        }
    }
    return $rects
}

proc region_bbox {region} {
    set left {}
    set right {}
    foreach slab $region {
        set intervals [lindex $slab 2]
        if {$left eq "" || [lindex $intervals 0] < $left} {
            set left [lindex $intervals 0]
        }
        if {$right eq "" || [lindex $intervals end] > $right} {
            set right [lindex $intervals end]
        }
    }
    return [list $left [lindex $region 0 0] $right [lindex $region end 1]]
}

proc grow_rects {rects size} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 - $size}] [expr {$y1 - $size}] [expr {$x2 + $size}] [expr {$y2 + $size}]
    }
}

# Opening by a square of side 2 * half: the parts of the region wider than 2 * half. The
# erosion removes the complement grown by half, so a part exactly 2 * half wide is dropped.
proc region_opening {region half} {
    if {![llength $region]} {
        return {}
    }
    lassign [region_bbox $region] x1 y1 x2 y2
    if {$x2 - $x1 <= 2 * $half || $y2 - $y1 <= 2 * $half} {
        return {}
    }
    set frame [region_from_rects [list [list [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]]]]
    set outside [region_rects [region_op minus $frame $region]]
    set core [region_op minus $region [region_from_rects [grow_rects $outside $half]]]
    if {![llength $core]} {
        return {}
    }
    return [region_from_rects [grow_rects [region_rects $core] $half]]
}

# Boundary edges {side coordinate low high}: left and right edges run along y at x, bottom
# and top edges along x at y. Collinear pieces are joined.
proc region_edges {region} {
    set vertical [dict create]
    set edges {}
    set previous {}
    foreach slab $region {
        lassign $slab bottom top intervals
        foreach {x1 x2} $intervals {
            dict lappend vertical "left $x1" $bottom $top
            dict lappend vertical "right $x2" $bottom $top
        }
        set below {}
        set above {}
        if {[llength $previous]} {
            if {[lindex $previous 1] == $bottom} {
                set below [lindex $previous 2]
                set above $intervals
            }
            foreach {x1 x2} [intervals_op minus [lindex $previous 2] $above] {
                lappend edges [list top [lindex $previous 1] $x1 $x2]
            }
        }
        foreach {x1 x2} [intervals_op minus $intervals $below] {
            lappend edges [list bottom $bottom $x1 $x2]
        }
        set previous $slab
    }
    if {[llength $previous]} {
        foreach {x1 x2} [lindex $previous 2] {
            lappend edges [list top [lindex $previous 1] $x1 $x2]
        }
    }
    dict for {key spans} $vertical {
        lassign $key side x
        set joined {}
        foreach {low high} $spans {
            if {[llength $joined] && [lindex $joined end] == $low} {
                lset joined end $high
            } else {
                lappend joined $low $high
            }
        }
        foreach {low high} $joined {
            lappend edges [list $side $x $low $high]
        }
    }
    return $edges
}

# TIE DISTANCE

proc point_distance {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

proc near_distance {box rect} {
    lassign $box bx1 by1 bx2 by2
    lassign $rect x1 y1 x2 y2
    set dx [expr {max($x1 - $bx2, 0, $bx1 - $x2)}]
    set dy [expr {max($y1 - $by2, 0, $by1 - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

# The distance to a rectangle is convex, so its largest value over a box is at a corner.
proc far_distance {box rect} {
    lassign $box bx1 by1 bx2 by2
    lassign $rect x1 y1 x2 y2
    set dx [expr {max($x1 - $bx1, $bx2 - $x2, 0)}]
    set dy [expr {max($y1 - $by1, $by2 - $y2, 0)}]
    return [expr {hypot($dx, $dy)}]
}

proc nearest_tie {x y ties} {
    set best Inf
    foreach tie $ties {
        set distance [point_distance $x $y $tie]
        if {$distance < $best} {
            set best $distance
        }
    }
    return $best
}

# Branch and bound over every N+ rectangle. No point of a box is farther from the ties than
# the least, over the ties, of the box's farthest distance to one, and the distances at its
# corners and centre are true values. A box is split until the two bounds meet within the
# tolerance, so the result is never below the true worst and at most one tolerance above it.
proc worst_tie_distance {nplus ties tolerance} {
    set lower -1.0
    set upper -1.0
    set where {}
    foreach box $nplus {
        set bound Inf
        foreach tie $ties {
            set far [far_distance $box $tie]
            if {$far < $bound} {
                set bound $far
            }
        }
        if {$bound <= $lower} {
            continue
        }
        set candidates [lmap tie $ties {expr {[near_distance $box $tie] <= $bound ? $tie : [continue]}}]
        set stack [list [list $box $candidates]]
        while {[llength $stack]} {
            lassign [lindex $stack end] box candidates
            set stack [lreplace $stack end end]
            lassign $box x1 y1 x2 y2
            set bound Inf
            foreach tie $candidates {
                set far [far_distance $box $tie]
                if {$far < $bound} {
                    set bound $far
                }
            }
            if {$bound <= $lower} {
                continue
            }
            set xm [expr {($x1 + $x2) / 2.0}]
            set ym [expr {($y1 + $y2) / 2.0}]
            set local -1.0
            foreach {x y} [list $xm $ym $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
                set distance [nearest_tie $x $y $candidates]
                if {$distance > $local} {
                    set local $distance
                    set point [list $x $y]
                }
            }
            if {$local > $lower} {
                set lower $local
                set where $point
            }
            if {$bound - $lower <= $tolerance} {
                if {$bound > $upper} {
                    set upper $bound
                }
                continue
            }
            set kept [lmap tie $candidates {expr {[near_distance $box $tie] <= $bound ? $tie : [continue]}}]
            if {$x2 - $x1 >= $y2 - $y1} {
                lappend stack [list [list $x1 $y1 $xm $y2] $kept] [list [list $xm $y1 $x2 $y2] $kept]
            } else {
                lappend stack [list [list $x1 $y1 $x2 $ym] $kept] [list [list $x1 $ym $x2 $y2] $kept]
            }
        }
    }
    return [list [expr {max($lower, $upper)}] $where]
}

# WIDE SPACING

proc touching_groups {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set order [lsort -integer -index 0 -indices $rects]
    set active {}
    foreach i $order {
        lassign [lindex $rects $i] x1 y1 x2 y2
        set active [lmap j $active {expr {[lindex $rects $j 2] >= $x1 ? $j : [continue]}}]
        foreach j $active {
            lassign [lindex $rects $j] u1 v1 u2 v2
            if {$v1 <= $y2 && $y1 <= $v2} {
                set a [find_root parent $i]
                set b [find_root parent $j]
                if {$a != $b} {
                    lset parent $a $b
                }
            }
        }
        lappend active $i
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [find_root parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc find_root {name i} {
    upvar 1 $name parent
    while {[lindex $parent $i] != $i} {
        set up [lindex $parent $i]
        lset parent $i [lindex $parent $up]
        set i $up
    }
    return $i
}

proc clip_spans {spans low high} {
    set index [lsearch -bisect -integer $spans $low]
    set index [expr {max($index - $index % 2, 0)}]
    set count [llength $spans]
    set result {}
    for {} {$index < $count} {incr index 2} {
        set start [lindex $spans $index]
        if {$start >= $high} {
            break
        }
        set start [expr {max($start, $low)}]
        set stop [expr {min([lindex $spans $index+1], $high)}]
        if {$start < $stop} {
            lappend result $start $stop
        }
    }
    return $result
}

# Edges of every line of one layer, as {side coordinate low high line wide...}, with one
# interval list per rule: the parts of the edge that border the line's wide part.
proc line_edges {rects halves excluded} {
    set edges {}
    set line 0
    foreach group [touching_groups $rects] {
        set region [region_from_rects $group]
        set body $region
        if {[llength $excluded]} {
            set body [region_op minus $region $excluded]
        }
        set covers {}
        foreach half $halves {
            set pieces [dict create]
            foreach edge [region_edges [region_opening $body $half]] {
                lassign $edge side coordinate low high
                dict lappend pieces "$side $coordinate" [list $low 0 $high 0]
            }
            set cover [dict create]
            dict for {key list} $pieces {
                dict set cover $key [merge_spans $list]
            }
            lappend covers $cover
        }
        foreach edge [region_edges $region] {
            lassign $edge side coordinate low high
            set record [list $side $coordinate $low $high $line]
            foreach cover $covers {
                set wide {}
                if {[dict exists $cover "$side $coordinate"]} {
                    set wide [clip_spans [dict get $cover "$side $coordinate"] $low $high]
                }
                lappend record $wide
            }
            lappend edges $record
        }
        incr line
    }
    return $edges
}

# Places where a wide line faces another line closer than a rule's space over a run longer
# than the rule's. Runs of one pair of lines that touch or overlap are one place.
proc wide_places {edges tiers} {
    set reach 0
    foreach tier $tiers {
        set reach [expr {max($reach, [dict get $tier space])}]
    }
    set found [dict create]
    foreach {lower_side upper_side axis} {right left x top bottom y} {
        set lowers [lsearch -all -inline -index 0 $edges $lower_side]
        set uppers [lsort -integer -index 1 [lsearch -all -inline -index 0 $edges $upper_side]]
        set positions [lmap edge $uppers {lindex $edge 1}]
        set count [llength $uppers]
        foreach edge $lowers {
            set wides [lassign $edge side a low high line]
            set k [expr {[lsearch -bisect -integer $positions $a] + 1}]
            for {} {$k < $count && [lindex $positions $k] < $a + $reach} {incr k} {
                set other [lindex $uppers $k]
                set wides2 [lassign $other side b low2 high2 line2]
                if {$line2 == $line} {
                    continue
                }
                set from [expr {max($low, $low2)}]
                set to [expr {min($high, $high2)}]
                if {$to <= $from} {
                    continue
                }
                set gap [expr {$b - $a}]
                set index 0
                foreach tier $tiers wide $wides wide2 $wides2 {
                    if {$gap < [dict get $tier space]} {
                        set spans [intervals_op and [list $from $to] [intervals_op or $wide $wide2]]
                        foreach {start stop} $spans {
                            dict lappend found [list $axis $line $line2 $index] [list $start $stop $gap $a $b]
                        }
                    }
                    incr index
                }
            }
        }
    }

    # runs longer than the rule
    set runs [dict create]
    dict for {key pieces} $found {
        lassign $key axis line line2 index
        set tier [lindex $tiers $index]
        set merged {}
        foreach piece [lsort -integer -index 0 $pieces] {
            lassign $piece start stop gap a b
            if {[llength $merged] && $start <= [lindex $merged end 1]} {
                lassign [lindex $merged end] first last worst wa wb
                if {$gap < $worst} {
                    lset merged end [list $first [expr {max($last, $stop)}] $gap $a $b]
                } else {
                    lset merged end 1 [expr {max($last, $stop)}]
                }
            } else {
                lappend merged $piece
            }
        }
        foreach run $merged {
            lassign $run start stop gap a b
            if {$stop - $start > [dict get $tier run]} {
                dict lappend runs [list $axis $line $line2] [list $start $stop $gap $a $b $index]
            }
        }
    }

    # places
    set places {}
    dict for {key list} $runs {
        set axis [lindex $key 0]
        set group {}
        foreach run [lsort -integer -index 0 $list] {
            if {[llength $group] && [lindex $run 0] <= [lindex $group end 1]} {
                lassign [lindex $group end] start stop
                set merged [lindex $group end]
                if {[shortfall $run $tiers] > [shortfall $merged $tiers]} {
                    set merged $run
                }
                lset merged 0 [expr {min($start, [lindex $run 0])}]
                lset merged 1 [expr {max($stop, [lindex $run 1])}]
                lset group end $merged
            } else {
                lappend group $run
            }
        }
        foreach run $group {
            lappend places [list $axis {*}$run]
        }
    }
    return $places
}

proc shortfall {run tiers} {
    lassign $run start stop gap a b index
    return [expr {[dict get [lindex $tiers $index] space] - $gap}]
}

# MEASUREMENT

proc to_units {value scale what} {
    set units [expr {$value / $scale}]
    if {abs($units - round($units)) > 1e-6} {
        error "the database unit of the layout does not resolve $what ($value um)"
    }
    return [expr {round($units)}]
}

proc measure_rules {path {top ""}} {
    global rules_layers rules_wide
    set library [read_gds $path]
    set scale [expr {[dict get $library dbu_um] / 2.0}]
    lassign [flatten_layout $library [dict values $rules_layers] $top] top shapes
    set layer [dict create]
    dict for {name key} $rules_layers {
        dict set layer $name [expr {[dict exists $shapes $key] ? [dict get $shapes $key] : {}}]
    }
    set count 0
    dict for {key rects} $shapes {
        incr count [llength $rects]
    }
    set result [dict create top $top shapes $count]

    # N+ Activ and substrate ties in PWell
    # GatPoly is not cut out, because a channel counts as N+ area too.
    set activ [region_from_rects [dict get $layer activ]]
    set psd [region_from_rects [dict get $layer psd]]
    set blocked [region_op or $psd [region_from_rects [dict get $layer nsd_block]]]
    set nplus [region_op or [region_op minus $activ $blocked] \
        [region_op and $activ [region_from_rects [dict get $layer nsd]]]]
    set pplus [region_op and $activ $psd]
    set no_pwell [region_op or [region_from_rects [dict get $layer nwell]] \
        [region_from_rects [dict get $layer pwell_block]]]
    set pwell [region_from_rects [dict get $layer pwell]]
    set nplus [region_op or [region_op minus $nplus $no_pwell] [region_op and $nplus $pwell]]
    set ties [region_op or [region_op minus $pplus $no_pwell] [region_op and $pplus $pwell]]
    if {![llength $nplus]} {
        error "$path: no N+ Activ outside NWell (Activ 1/0 without pSD 14/0), so the layer map must be wrong"
    }
    if {![llength $ties]} {
        error "$path: no substrate tie (Activ 1/0 under pSD 14/0 outside NWell 31/0), so the layer map must be wrong"
    }

    set tolerance [expr {0.0005 / $scale}]
    lassign [worst_tie_distance [region_rects $nplus] [region_rects $ties] $tolerance] worst where
    dict set result tie_distance_um [expr {$worst * $scale}]
    dict set result tie_where [lmap value $where {expr {$value * $scale}}]

    # wide spacing, one layer at a time
    set total 0
    set worst_place {}
    set excluded [region_from_rects [dict get $layer ind]]
    foreach name [lsort -unique [lmap {name rule width run space} $rules_wide {set name}]] {
        set tiers {}
        set halves {}
        foreach {layer_name rule width run space} $rules_wide {
            if {$layer_name ne $name} {
                continue
            }
            lappend tiers [dict create rule $rule space [to_units $space $scale "the space of $rule"] \
                run [to_units $run $scale "the run of $rule"]]
            lappend halves [to_units [expr {$width / 2.0}] $scale "half the width of $rule"]
        }
        # TM2.bR is not checked within IND
        set skip [expr {$name eq "topmetal2" ? $excluded : {}}]
        set places [wide_places [line_edges [dict get $layer $name] $halves $skip] $tiers]
        dict set result wide_spacing_$name [llength $places]
        incr total [llength $places]
        foreach place $places {
            lassign $place axis start stop gap a b index
            set tier [lindex $tiers $index]
            set short [expr {([dict get $tier space] - $gap) * $scale}]
            if {![llength $worst_place] || $short > [dict get $worst_place short]} {
                if {$axis eq "x"} {
                    set box [list $a $start $b $stop]
                } else {
                    set box [list $start $a $stop $b]
                }
                set worst_place [dict create layer $name rule [dict get $tier rule] short $short \
                    gap [expr {$gap * $scale}] run [expr {($stop - $start) * $scale}] \
                    box [lmap value $box {expr {$value * $scale}}]]
            }
        }
    }
    dict set result wide_spacing_violations $total
    dict set result wide_worst $worst_place
    return $result
}

proc report_rules {result} {
    global rules_wide rules_tie_limit
    set lines {}
    lappend lines [format "tie_distance_um = %.4f" [expr {ceil([dict get $result tie_distance_um] * 1e4) / 1e4}]]
    lassign [dict get $result tie_where] x y
    lappend lines "# [dict get $result shapes] rectangles read from [dict get $result top]"
    lappend lines [format "# worst N+ point at (%.3f, %.3f) um, LU.b allows %.1f um" $x $y $rules_tie_limit]
    lappend lines "wide_spacing_violations = [dict get $result wide_spacing_violations]"
    foreach name [lsort -unique [lmap {name rule width run space} $rules_wide {set name}]] {
        lappend lines "wide_spacing_$name = [dict get $result wide_spacing_$name]"
    }
    set place [dict get $result wide_worst]
    if {[llength $place]} {
        lassign [dict get $place box] x1 y1 x2 y2
        lappend lines [format "# worst wide spacing: %s %s space %.3f um over %.3f um between (%.3f, %.3f) and (%.3f, %.3f) um" \
            [dict get $place layer] [dict get $place rule] [dict get $place gap] [dict get $place run] $x1 $y1 $x2 $y2]
    }
    return [join $lines \n]
}

# PORTS AGAINST THE EXTRACTED NETLIST
# The extracted netlist names the cell that the other rows simulate. The layout must be that
# cell, with a label for each of its ports in the top cell, so that its figures are this circuit's.
proc netlist_ports {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no netlist file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set cells [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            set ports [lsearch -all -inline -not -regexp $ports {=|^params:$}]
            dict set cells [string tolower $name] [string toupper $ports]
        }
    }
    return $cells
}

proc check_ports {gds netlist {top ""}} {
    set library [read_gds $gds]
    lassign [flatten_layout $library {} $top] top
    set cells [netlist_ports $netlist]
    if {![dict exists $cells [string tolower $top]]} {
        error "$netlist has no subcircuit $top, the layout's top cell"
    }
    set labels {}
    foreach element [dict get $library cells $top] {
        if {[dict get $element kind] eq "text" && [dict exists $element text]} {
            lappend labels [string toupper [dict get $element text]]
        }
    }
    set missing [lmap port [dict get $cells [string tolower $top]] {
        expr {$port in $labels ? [continue] : $port}
    }]
    if {[llength $missing]} {
        error "$top in $gds has no label for the ports [join $missing {, }] of $netlist"
    }
    return [llength [dict get $cells [string tolower $top]]]
}

# COMMAND
if {[info script] eq $::argv0} {
    set arguments $::argv
    set netlist ""
    if {[set index [lsearch -exact $arguments --netlist]] >= 0} {
        set netlist [lindex $arguments [expr {$index + 1}]]
        set arguments [lreplace $arguments $index [expr {$index + 1}]]
    }
    if {[llength $arguments] < 1 || [llength $arguments] > 2 || ($index >= 0 && $netlist eq "")} {
        puts stderr "usage: tclsh tools/luzar_rules.tcl LAYOUT.gds ?TOP_CELL? ?--netlist EXTRACTED.spice?"
        exit 2
    }
    if {[catch {
        set result [measure_rules {*}$arguments]
        if {$netlist ne ""} {
            set ports [check_ports {*}[linsert $arguments 1 $netlist]]
            dict set result ports $ports
        }
    } message]} {
        puts stderr "luzar_rules: $message"
        exit 1
    }
    puts [report_rules $result]
    if {[dict exists $result ports]} {
        puts "# [dict get $result ports] ports of the extracted cell are labelled in the layout"
    }
}
