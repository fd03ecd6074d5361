# Writes a configuration of the corner crossings from signoff/luzar.toml and its limits.
# The crossings are run outside CI by `make crossings`, once for each bench named below.
set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build crossings luzar_crossings.toml]
set benches {offset gain delay supply function}

# CORNERS
# The bench current follows the process: 0.9 uA with slow devices, 1.1 uA with fast ones.
set corners {
    ff_low_hot   ff 1.08 85 bcs 1.1e-6
    ss_high_cold ss 1.32 0  wcs 0.9e-6
    ss_low_hot   ss 1.08 85 wcs 0.9e-6
    ff_high_cold ff 1.32 0  bcs 1.1e-6
    ff_wcs       ff 1.32 85 wcs 1.1e-6
    ss_bcs       ss 1.08 0  bcs 0.9e-6
}

source [file join $root tools luzar_toml.tcl]

# A row keeps its figure, bounds and `at`. Samples, statistics and corner lists are dropped,
# so that each bench runs once, without mismatch, at each crossing.
proc crossing_row {block} {
    set kept {}
    foreach line [split $block \n] {
        if {[regexp {^\s*(samples|statistic|corners|reason|out_of_reach)\s*=} $line]} {
            continue
        }
        if {[string match "#*" [string trim $line]]} {
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

proc wanted {block benches} {
    set figure [string trim [value $block figure] \"]
    if {$figure eq ""} {
        error "a row has no figure:\n$block"
    }
    return [expr {[lindex [split $figure .] 0] in $benches}]
}

# CONFIGURATION
set limits [read_text [file join $root signoff luzar.limits.toml]]
set config [read_text [file join $root signoff luzar.toml]]
set lines [config_head luzar_crossings $limits]

set rows 0
foreach block [concat [blocks $limits] [blocks $config]] {
    set name [header $block]
    switch -- $name {
        {[models]} {
            lappend lines $block ""
        }
        {[[spec]]} {
            if {[wanted $block $benches]} {
                lappend lines [crossing_row $block] ""
                incr rows
            }
        }
        {[library]} - {[[cell]]} - {[spice]} {
            lappend lines $block ""
        }
        {[[bench]]} {
            if {[string trim [value $block name] \"] in $benches} {
                lappend lines $block ""
            }
        }
    }
}
if {$rows == 0} {
    error "no row of the benches $benches was found"
}

foreach {name process vdd temp passives ibias} $corners {
    lappend lines {[[corner]]} "name = \"$name\"" "process = \"$process\"" "vdd = $vdd" \
        "temp = $temp" "res = \"$passives\"" "cap = \"$passives\"" "hbt = \"$passives\"" \
        "params = {vref = 0.6, ibias = $ibias}" ""
}

file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "crossings: $rows rows at [expr {[llength $corners] / 6}] corners in $output"
