package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools datasheet_data.tcl]
set scratch [makeDirectory datasheet]

proc write_file {name text} {
    set path [file join $::scratch $name]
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

set header "row,where,value,unit,netlist\n"
set delays [join {
    "delay_rise,slow overdrive_mv=10.0 vcm=0.2,204.4,ns,schematic"
    "delay_fall,slow overdrive_mv=10.0 vcm=0.2,137.6,ns,schematic"
    "delay_rise,slow overdrive_mv=0.375 vcm=0.2,888.3,ns,schematic"
    "delay_fall,slow overdrive_mv=0.375 vcm=0.2,760.8,ns,schematic"
    "delay_rise,slow overdrive_mv=0.375 vcm=0.4,700.0,ns,schematic"
    "delay_fall,slow overdrive_mv=0.375 vcm=0.4,950.0,ns,schematic"
    "delay_rise,fast overdrive_mv=0.375 vcm=0.2,300.0,ns,schematic"
    "delay_fall,fast overdrive_mv=0.375 vcm=0.2,310.0,ns,schematic"
} \n]

# VALUES
test values-read {values keep their row, place and sign} -body {
    set values [datasheet::read_values [write_file values.csv \
        "${header}trim_offset,tt temp=27 vcm=0.4 sample 3,-0.3125,mV,schematic\n"]]
    set entry [lindex $values 0]
    list [dict get $entry row] [dict get $entry value] [datasheet::place [dict get $entry where]]
} -result {trim_offset -0.3125 {corner tt sample 3 temp 27.0 vcm 0.4}}

test values-missing {a missing file fails} -body {
    fails {datasheet::read_values [file join $scratch nothing.csv]} {*missing*}
} -result failed

test values-header {a file with another header fails} -body {
    fails {datasheet::read_values [write_file values.csv "row,value\ndelay,1\n"]} {*unexpected header*}
} -result failed

test values-garbled {a value that is not a number fails} -body {
    fails {datasheet::read_values [write_file values.csv "${header}delay_rise,tt,fast,ns,schematic\n"]} \
        {*is not a number*}
} -result failed

test values-empty {a file with its header alone fails} -body {
    fails {datasheet::read_values [write_file values.csv $header]} {*no values*}
} -result failed

test place-garbled {a place with an unreadable part fails} -body {
    fails {datasheet::place "slow vcm=low"} {*unreadable part*}
} -result failed

test place-no-corner {a place that starts with a parameter fails} -body {
    fails {datasheet::place "vcm=0.2"} {*no corner*}
} -result failed

# DELAY
test delay-edges {each edge keeps its own column, by rising overdrive} -body {
    set values [datasheet::read_values [write_file values.csv "$header$delays\n"]]
    datasheet::delay_table $values slow 0.2
} -result {{0.375 888.3 760.8} {10.0 204.4 137.6}}

test delay-missing-edge {an overdrive with one edge only fails} -body {
    set values [datasheet::read_values [write_file values.csv \
        "${header}delay_rise,slow overdrive_mv=1.0 vcm=0.2,500,ns,schematic\n$delays\n"]]
    fails {datasheet::delay_table $values slow 0.2} {*no fall delay*1.0 mV*}
} -result failed

test delay-missing-tap {a tap with no runs fails} -body {
    set values [datasheet::read_values [write_file values.csv "$header$delays\n"]]
    fails {datasheet::delay_table $values tt 0.2} {*no delays*}
} -result failed

# CLOCK BOUND
test clock-known {six clocks in 888.3 ns give 6.75 MHz} -body {
    format %.3f [datasheet::clock_bound_mhz {888.3}]
} -result 6.754

test clock-worst-first {the longest delay sets the bound, first in the list} -body {
    format %.3f [datasheet::clock_bound_mhz {5000 760.8 888.3}]
} -result 1.200

test clock-worst-last {the longest delay sets the bound, last in the list} -body {
    format %.3f [datasheet::clock_bound_mhz {760.8 888.3 5000}]
} -result 1.200

test clock-empty {no delay fails} -body {
    fails {datasheet::clock_bound_mhz {}} {*no delays*}
} -result failed

test clock-negative {a delay that is not positive fails} -body {
    fails {datasheet::clock_bound_mhz {-5}} {*not positive*}
} -result failed

# TRIM PASS AT OTHER CLOCKS
set clock_values [join {
    "clock_code_error,slow clock_mhz=4.0 sample 1,0,LSB,schematic"
    "clock_code_error,slow clock_mhz=4.0 sample 2,1,LSB,schematic"
    "clock_code_error,slow clock_mhz=10.0 sample 1,-3,LSB,schematic"
    "clock_code_error,slow clock_mhz=10.0 sample 2,2,LSB,schematic"
    "clock_offset,slow clock_mhz=4.0 sample 1,0.21,mV,schematic"
    "clock_offset,slow clock_mhz=4.0 sample 2,-0.36,mV,schematic"
    "clock_offset,slow clock_mhz=10.0 sample 1,-2.1,mV,schematic"
    "clock_offset,slow clock_mhz=10.0 sample 2,1.4,mV,schematic"
} \n]

test clock-table-known {worst code error keeps its sign, by rising clock} -body {
    datasheet::clock_table [datasheet::read_values [write_file values.csv "$header$clock_values\n"]]
} -result {{4.0 1 -0.36 0.21 2} {10.0 -3 -2.1 1.4 2}}

test clock-table-other-order {the larger error wins when it comes last} -body {
    set lines [split $clock_values \n]
    set swapped [join [list [lindex $lines 3] [lindex $lines 2] {*}[lrange $lines 4 end] \
        [lindex $lines 1] [lindex $lines 0]] \n]
    datasheet::clock_table [datasheet::read_values [write_file values.csv "$header$swapped\n"]]
} -result {{4.0 1 -0.36 0.21 2} {10.0 -3 -2.1 1.4 2}}

test clock-table-unpaired {a code error without its offset fails} -body {
    set values [datasheet::read_values [write_file values.csv \
        "$header$clock_values\nclock_code_error,slow clock_mhz=4.0 sample 3,0,LSB,schematic\n"]]
    fails {datasheet::clock_table $values} {*3 code errors against 2 offsets*}
} -result failed

test clock-table-missing {runs without clock rows fail} -body {
    fails {datasheet::clock_table [datasheet::read_values [write_file values.csv "$header$delays\n"]]} \
        {*clock_code_error has no values*}
} -result failed

# HISTOGRAM
test histogram-known {negative values fall in the bins below zero} -body {
    datasheet::histogram {-0.26 -0.04 0.01 0.07 0.12 0.49} -0.5 0.5 0.25
} -result {{-0.375 1} {-0.125 1} {0.125 3} {0.375 1}}

test histogram-edge {a value on a bin edge goes to the bin above} -body {
    datasheet::histogram {0.0 0.25} -0.25 0.5 0.25
} -result {{-0.125 0} {0.125 1} {0.375 1}}

test histogram-outside {a value outside the bins fails} -body {
    fails {datasheet::histogram {0.1 0.6} -0.5 0.5 0.25} {*outside*}
} -result failed

test histogram-empty {no values fail} -body {
    fails {datasheet::histogram {} -0.5 0.5 0.25} {*no values*}
} -result failed

test histogram-width {bins of no width fail} -body {
    fails {datasheet::histogram {0.1} -0.5 0.5 0} {*empty*}
} -result failed

test span-known {edges on whole widths around every value, either order} -body {
    list [datasheet::span {0.37 -0.26} 0.25] [datasheet::span {-0.26 0.37} 0.25]
} -result {{-0.5 0.5} {-0.5 0.5}}

test statistics-known {mean, sample sigma and extremes} -body {
    set stats [datasheet::statistics {1.0 -1.0 3.0}]
    list [dict get $stats mean] [dict get $stats sigma] [dict get $stats min] [dict get $stats max]
} -result {1.0 2.0 -1.0 3.0}

test statistics-short {one value gives no sigma} -body {
    fails {datasheet::statistics {1.0}} {*two values*}
} -result failed

# OFFSET AGAINST CODE
proc search_log {skip} {
    set lines {"vbp_ref = 0.71" "tap_ref = 0.2"}
    for {set code -31} {$code <= 31} {incr code} {
        if {$code == $skip} {
            continue
        }
        set name [luzar::node_name $code]
        lappend lines [format "trip_%s = %.7e" $name [expr {0.2 + 0.001 + $code * 0.00075}]]
        lappend lines "tap_$name = 2.000000e-01"
    }
    lappend lines "deck_end = 1"
    return [join $lines \n]
}

test codes-known {offset in mV at each code, with the sign of the code} -body {
    set lines [datasheet::code_offsets [write_file search.log [search_log 99]]]
    list [llength $lines] [format %.3f [lindex $lines 0 1]] [format %.3f [lindex $lines 31 1]] \
        [format %.3f [lindex $lines end 1]]
} -result {63 -22.250 1.000 24.250}

test codes-missing {a code that the log lacks fails} -body {
    fails {datasheet::code_offsets [write_file search.log [search_log -7]]} {*trip_m7 is missing*}
} -result failed

test codes-truncated {a log without its end marker fails} -body {
    fails {datasheet::code_offsets [write_file search.log [string map {"deck_end = 1" ""} [search_log 99]]]} \
        {*deck_end missing*}
} -result failed

test inl-known {a code a fifth of a step high and one a tenth low, with negative steps} -body {
    set lines {}
    for {set code -31} {$code <= 31} {incr code} {
        set offset [expr {2.0 - 0.75 * $code}]
        if {$code == 5} {
            set offset [expr {$offset - 0.15}]
        }
        if {$code == -20} {
            set offset [expr {$offset + 0.075}]
        }
        lappend lines [list $code $offset]
    }
    set table [datasheet::end_point_inl $lines]
    list [format %.3f [lindex $table 36 2]] [format %.3f [lindex $table 11 2]] [expr {abs([lindex $table 0 2]) < 1e-9}]
} -result {0.200 -0.100 1}

test inl-short {a table without every code fails} -body {
    fails {datasheet::end_point_inl {{-31 1.0} {31 2.0}}} {*every code*}
} -result failed

# SUPPLY SWEEP
set sweep " v-sweep              offset_mv            idd_ua               load_ua\n\
 1.950e-01  -5.000e+00  7.863e+00  1.0e-03\n 2.050e-01  5.000e+00  9.391e+00  2.0e-03\n"

test sweep-known {columns are taken by name} -body {
    datasheet::sweep_columns [write_file sweep.txt $sweep] {idd_ua offset_mv}
} -result {{7.863e+00 -5.000e+00} {9.391e+00 5.000e+00}}

test sweep-missing-column {a column that is not there fails} -body {
    fails {datasheet::sweep_columns [write_file sweep.txt $sweep] {offset_mv vdd_ua}} {*no column vdd_ua*}
} -result failed

test sweep-garbled {a line that is not numbers fails} -body {
    fails {datasheet::sweep_columns [write_file sweep.txt "$sweep 2.1e-01 nan 9.4 x\n"] {offset_mv}} \
        {*unreadable line*}
} -result failed

test sweep-short-line {a line with a field missing fails} -body {
    fails {datasheet::sweep_columns [write_file sweep.txt "$sweep 2.1e-01 5.1 9.4\n"] {offset_mv}} \
        {*unreadable line*}
} -result failed

# LADDER TAPS
# Three samples of tap 2 at 0.1, 0.3 and 0.5 mV give a mean of 0.3 and a sigma of 0.2 mV.
proc tap_values {corner tap samples} {
    set lines {}
    set index 0
    foreach value $samples {
        lappend lines "tap${tap}_error,$corner sample [incr index],$value,mV,extracted"
    }
    return $lines
}

proc tap_file {name corner {taps {0 1 2 3 4 5 6 7}}} {
    set lines {}
    foreach tap $taps {
        set samples [expr {$tap == 2 ? {0.1 0.5 0.3} : {-0.2 -0.2 -0.2}}]
        if {$tap == 5} {
            set samples {-0.5 -0.1 -0.3}
        }
        lappend lines {*}[tap_values $corner $tap $samples]
    }
    return [datasheet::read_values [write_file $name "$::header[join $lines \n]\n"]]
}

test taps-known {mean and three sigma keep their sign, tap by tap} -body {
    set lines [datasheet::tap_spread [tap_file taps_known.csv slow] slow]
    list [llength $lines] [lindex $lines 2] [lindex $lines 5] [lindex $lines 0]
} -result {8 {tap_error slow 2 count 3 mean 0.3000 three_sigma 0.6000} {tap_error slow 5 count 3 mean -0.3000 three_sigma 0.6000} {tap_error slow 0 count 3 mean -0.2000 three_sigma 0.0000}}

test taps-other-corner {a corner without samples fails} -body {
    fails {datasheet::tap_spread [tap_file taps_corner.csv slow] {tt slow}} {*need two values or more*}
} -result failed

test taps-missing-tap {a tap without a row fails} -body {
    fails {datasheet::tap_spread [tap_file taps_missing.csv tt {0 1 2 3 4 5 6}] tt} {row tap7_error has no values}
} -result failed

# HYSTERESIS
# Widths given out of temperature order at tt, and at 85 C before 0 C at slow.
proc hysteresis_file {name {skip {}}} {
    set lines {}
    foreach {corner temperature widths} {
        tt 85 {3.4 6.8 13.6}  tt 0 {2.8 5.6 11.2}  tt 27 {3.0 6.0 12.0}
        slow 85 {3.3 6.6 13.2}  slow 0 {2.7 5.4 10.8}  slow 27 {2.9 5.8 11.6}
    } {
        foreach setting {1 2 3} width $widths {
            if {"$corner $temperature $setting" in $skip} {
                continue
            }
            lappend lines "hyst_width_$setting,$corner temp=$temperature vcm=0.2,$width,mV,extracted"
            lappend lines "hyst_idd_${setting}_low,$corner temp=$temperature vcm=0.2,[expr {7.9 + $setting / 100.0}],uA,extracted"
            lappend lines "hyst_idd_${setting}_high,$corner temp=$temperature vcm=0.2,[expr {9.5 + $setting / 10.0}],uA,extracted"
        }
    }
    return [datasheet::read_values [write_file $name "$::header[join $lines \n]\n"]]
}

test hysteresis-known {widths by rising temperature, each setting in its column} -body {
    set values [hysteresis_file hysteresis_known.csv]
    list [datasheet::hysteresis_table $values tt] [datasheet::hysteresis_table $values slow]
} -result {{{0 2.8000 5.6000 11.2000} {27 3.0000 6.0000 12.0000} {85 3.4000 6.8000 13.6000}} {{0 2.7000 5.4000 10.8000} {27 2.9000 5.8000 11.6000} {85 3.3000 6.6000 13.2000}}}

test hysteresis-supply {supply current at 27 C, low and high state of each setting} -body {
    datasheet::hysteresis_supply [hysteresis_file hysteresis_supply.csv] slow
} -result {{idd slow 1 low 7.910 high 9.600} {idd slow 2 low 7.920 high 9.700} {idd slow 3 low 7.930 high 9.800}}

test hysteresis-missing-corner {a corner without runs fails} -body {
    fails {datasheet::hysteresis_table [hysteresis_file hysteresis_corner.csv] fast} {no hysteresis widths at fast}
} -result failed

test hysteresis-missing-setting {a temperature without one setting's width fails} -body {
    fails {datasheet::hysteresis_table [hysteresis_file hysteresis_setting.csv {{tt 27 2}}] tt} \
        {no width at HYST 2, tt, 27 C}
} -result failed

test hysteresis-missing-supply {a setting without its supply current at 27 C fails} -body {
    fails {datasheet::hysteresis_supply [hysteresis_file hysteresis_idd.csv {{slow 27 3}}] slow} \
        {hyst_idd_3_low at slow, 27 C has 0 values}
} -result failed

cleanupTests
