# Writes the configurations of the datasheet runs from signoff/luzar.toml, signoff/luzar_ladder.toml
# and their limits.
# The runs are made outside CI by `make datasheet`, and their rows only collect figures.
set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build datasheet luzar_datasheet.toml]
set reused {offset trim search}

source [file join $root tools luzar_toml.tcl]

# NEW BENCHES
set benches {
    {[[bench]]}
    {name = "delay_overdrive"}
    {deck = "bench/delay_overdrive.sp"}
    {}
    {[[bench]]}
    {name = "supply_sweep"}
    {deck = "bench/supply_sweep.sp"}
    {}
    {[[bench]]}
    {name = "wake"}
    {deck = "bench/wake_settle.sp"}
    {}
    {[[bench]]}
    {name = "clock"}
    {command = "tclsh tester/luzar_tester.tcl clock"}
    {cell = ["luzar_analog", "sg13g2_buf_1", "sg13g2_inv_1"]}
    {}
    {[[bench]]}
    {name = "drift"}
    {command = "tclsh tester/luzar_tester.tcl drift"}
    {cell = ["luzar_analog", "sg13g2_buf_1", "sg13g2_inv_1"]}
    {}
}

# ROWS
# Each row names a figure for the plots. The bounds are the specification's where it has one
# and wide otherwise, because a datasheet run judges nothing. Sampled rows name their corners,
# since samples are otherwise drawn at the typical corner alone.
set sampled {corners = ["tt", "slow", "fast"]}
set overdrives {0.25, 0.375, 0.5, 1, 2, 5, 10, 20, 50, 100}
set rows [list \
    offset_code0 offset.vos_mv -16 16 mV "samples = 30\n$sampled" \
    trim_code0 trim.vos_code0_mv -16 16 mV "samples = 10\n$sampled\nat = {temp = 27, vcm = \[0.2, 0.4\]}" \
    trim_offset trim.vos_mv -2 2 mV "samples = 10\n$sampled\nat = {temp = 27, vcm = \[0.2, 0.4\]}" \
    search_step search.step_mv 0.68 1 mV "at = {temp = 27}" \
    delay_rise delay_overdrive.tpd_rise_ns 0 100000 ns "at = {vcm = \[0.2, 0.4\], overdrive_mv = \[$overdrives\]}" \
    delay_fall delay_overdrive.tpd_fall_ns 0 100000 ns "at = {vcm = \[0.2, 0.4\], overdrive_mv = \[$overdrives\]}" \
    delay_trip_offset delay_overdrive.trip_offset_mv -16 16 mV "at = {vcm = \[0.2, 0.4\], overdrive_mv = \[$overdrives\]}" \
    sweep_low supply_sweep.sweep_low_ua 0 12 uA "corners = \[\"tt\"\]\nreason = \"the sweep shows the typical part\"" \
    sweep_high supply_sweep.sweep_high_ua 0 12 uA "corners = \[\"tt\"\]\nreason = \"the sweep shows the typical part\"" \
    sweep_peak supply_sweep.sweep_peak_ua 0 100 uA "corners = \[\"tt\"\]\nreason = \"the sweep shows the typical part\"" \
    clock_code_error clock.code_error_lsb -62 62 LSB "samples = 8\ncorners = \[\"slow\"\]\nat = {clock_mhz = \[4, 10\]}" \
    clock_offset clock.vos_pass_mv -32 32 mV "samples = 8\ncorners = \[\"slow\"\]\nat = {clock_mhz = \[4, 10\]}" \
    drift_trim drift.vos_trim_mv -2 2 mV "samples = 10\n$sampled\nat = {temp = 27, vcm = 0.2}" \
    drift_cold drift.vos_0c_mv -16 16 mV "samples = 10\n$sampled\nat = {temp = 27, vcm = 0.2}" \
    wake_settle wake.wake_settle_us 0 100 us "corners = \[\"tt\", \"slow\"\]\nreason = \"the power-up run is made at tt and slow\"\nat = {temp = 27}" \
    drift_hot drift.vos_85c_mv -16 16 mV "samples = 10\n$sampled\nat = {temp = 27, vcm = 0.2}" \
]

# CONFIGURATION
set limits [read_text [file join $root signoff luzar.limits.toml]]
set config [read_text [file join $root signoff luzar.toml]]
set lines [config_head luzar_datasheet $limits]

set corners 0
set found {}
foreach block [concat [blocks $limits] [blocks $config]] {
    switch -- [header $block] {
        {[models]} - {[library]} - {[[cell]]} - {[spice]} {
            lappend lines $block ""
        }
        {[[corner]]} {
            lappend lines $block ""
            incr corners
        }
        {[[bench]]} {
            set name [string trim [value $block name] \"]
            if {$name in $reused} {
                lappend lines $block ""
                lappend found $name
            }
        }
    }
}
if {$corners != 3} {
    error "expected the three corners of the limits, found $corners"
}
foreach name $reused {
    if {$name ni $found} {
        error "bench $name is not in signoff/luzar.toml"
    }
}
lappend lines {*}$benches

foreach {name figure low high unit extra} $rows {
    lappend lines {[[spec]]} "name = \"$name\"" "figure = \"$figure\"" \
        "min = $low" "max = $high" "unit = \"$unit\""
    if {$extra ne ""} {
        lappend lines {*}[split $extra \n]
    }
    lappend lines ""
}

file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "datasheet: [expr {[llength $rows] / 6}] rows at $corners corners in $output"

# Blocks of the given headers from each text in turn, each followed by an empty line, and the one bench of
# the given name.
proc copy_blocks {texts headers bench} {
    set lines {}
    set found {}
    foreach text $texts {
        foreach block [blocks $text] {
            set name [header $block]
            if {$name in $headers} {
                lappend lines $block ""
            } elseif {$name eq {[[bench]]} && [string trim [value $block name] \"] eq $bench} {
                lappend found $block
            }
        }
    }
    if {[llength $found] != 1} {
        error "bench $bench is not in the configuration"
    }
    return [list $lines [lindex $found 0]]
}

# LADDER TAPS OVER MISMATCH
# The extracted ladder alone, 30 samples at tt and slow, one row for each tap's signed error.
set ladder_output [file join $root build datasheet luzar_ladder_datasheet.toml]
set limits [read_text [file join $root signoff luzar_drawn.limits.toml]]
set config [read_text [file join $root signoff luzar_ladder.toml]]
set lines [config_head luzar_ladder_datasheet $limits]
lassign [copy_blocks [list $limits $config] {{[library]} {[spice]} {[[corner]]}} taps] kept block
set names [lmap tap {0 1 2 3 4 5 6 7} {format {"tap%d_error_mv"} $tap}]
regsub -line {^as_printed = \[(.*)\]$} $block "as_printed = \[\\1, [join $names {, }]\]" block
lappend lines {*}$kept $block ""
foreach tap {0 1 2 3 4 5 6 7} {
    lappend lines {[[spec]]} "name = \"tap${tap}_error\"" "figure = \"taps.tap${tap}_error_mv\"" \
        "min = -30" "max = 30" "unit = \"mV\"" "samples = 30" "corners = \[\"tt\", \"slow\"\]" ""
}
set channel [open $ladder_output w]
puts $channel [join $lines \n]
close $channel
puts "datasheet: 8 tap rows at tt and slow in $ladder_output"

# HYSTERESIS AGAINST TEMPERATURE
# The extracted macro's width deck at each corner's process and supply, at 0, 27 and 85 C, tap 0.2 V.
set hysteresis_output [file join $root build datasheet luzar_hysteresis_datasheet.toml]
set limits [read_text [file join $root signoff luzar.limits.toml]]
set config [read_text [file join $root signoff luzar.toml]]
set lines [config_head luzar_hysteresis_datasheet $limits]
lassign [copy_blocks [list $limits $config] {{[models]} {[library]} {[[cell]]} {[spice]} {[[corner]]}} hysteresis] \
    kept block
lappend lines {*}$kept $block ""
set places {corners = ["tt", "slow", "fast"]
at = {vcm = 0.2, temp = [0, 27, 85]}}
foreach setting {1 2 3} {
    lappend lines {[[spec]]} "name = \"hyst_width_$setting\"" "figure = \"hysteresis.width_${setting}_mv\"" \
        "min = 0" "max = 100" "unit = \"mV\"" {*}[split $places \n] ""
    foreach state {low high} {
        lappend lines {[[spec]]} "name = \"hyst_idd_${setting}_$state\"" \
            "figure = \"hysteresis.idd_${setting}_${state}_ua\"" \
            "min = 0" "max = 100" "unit = \"uA\"" {*}[split $places \n] ""
    }
}
set channel [open $hysteresis_output w]
puts $channel [join $lines \n]
close $channel
puts "datasheet: 9 hysteresis rows at three corners and temperatures in $hysteresis_output"
