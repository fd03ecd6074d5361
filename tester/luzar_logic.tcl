set here [file dirname [file normalize [info script]]]
source [file join $here luzar_log.tcl]
set luzar::root [file dirname $here]

# Compiles one bench of tests/logic with the trim logic in the given folder,
# runs it and returns its printed figures.
proc luzar::logic_bench {dir name} {
    set sources [list \
        [file join $luzar::root rtl luzar_trim.sv] \
        [file join $luzar::root tests logic luzar_comparator_model.sv] \
        [file join $luzar::root tests logic $name.sv]]
    set compiled [file join $dir $name.vvp]
    exec iverilog -g2012 -Wall -s $name -o $compiled {*}$sources 2>@1
    set text [exec vvp -n $compiled]
    file delete $compiled
    if {![string match "*\$finish called*" $text]} {
        error "$name did not finish"
    }
    return [luzar::figures $text]
}

proc luzar::logic_main {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $luzar::root build logic]
    }
    file mkdir $dir

    set failures 0
    foreach name {luzar_trim_reset_tb luzar_trim_pass_tb luzar_trim_load_tb} {
        set figures [luzar::logic_bench $dir $name]
        set failures [expr {$failures + int([luzar::figure $figures failures])}]
        if {$name eq "luzar_trim_reset_tb"} {
            set unknowns [expr {int([luzar::figure $figures reset_unknowns])}]
        }
    }
    puts "reset_unknowns = $unknowns"
    puts "failures = $failures"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {luzar::logic_main} message]} {
        puts stderr "luzar_logic: $message"
        exit 1
    }
}
