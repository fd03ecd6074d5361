set here [file dirname [file normalize [info script]]]
source [file join $here luzar_log.tcl]
set luzar::root [file dirname $here]

# BENCH SOURCES
# Benches run the RTL against the behavioural comparator of tests/logic,
# except the sign-off bench, which runs it against the real-number model.
# A test may give another copy of the RTL.
proc luzar::logic_sources {name {rtl ""}} {
    if {$rtl eq ""} {
        set rtl [file join $luzar::root rtl luzar_trim.sv]
    }
    set sources [list $rtl]
    if {$name eq "luzar_trim_model_tb"} {
        lappend sources [file join $luzar::root model luzar_comp.sv]
    } else {
        lappend sources [file join $luzar::root tests logic luzar_comparator_model.sv]
    }
    lappend sources [file join $luzar::root tests logic $name.sv]
    return $sources
}

# A bench's output must end at its own $finish and print failures.
proc luzar::logic_output {name text} {
    if {![string match "*\$finish called*" $text]} {
        error "$name did not finish"
    }
    set figures [luzar::figures $text]
    luzar::figure $figures failures
    return $figures
}

# Lines of the checks that failed, each starting with FAIL and the check's name.
proc luzar::logic_misses {text} {
    set misses {}
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line]} {
            lappend misses $line
        }
    }
    return $misses
}

# Compiles one bench in the given folder and runs it. Returns its figures
# and the lines of its failed checks.
proc luzar::logic_run {dir name {rtl ""}} {
    set compiled [file join $dir $name.vvp]
    exec iverilog -g2012 -Wall -s $name -o $compiled {*}[luzar::logic_sources $name $rtl] 2>@1
    set text [exec vvp -n $compiled]
    file delete $compiled
    return [list [luzar::logic_output $name $text] [luzar::logic_misses $text]]
}

proc luzar::logic_bench {dir name {rtl ""}} {
    return [lindex [luzar::logic_run $dir $name $rtl] 0]
}

# SIGN-OFF
# The reset test and the bench around the model, with their unknowns and
# failures added up.
proc luzar::logic_main {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $luzar::root build logic]
    }
    file mkdir $dir

    set failures 0
    set unknowns 0
    foreach name {luzar_trim_reset_tb luzar_trim_model_tb} {
        lassign [luzar::logic_run $dir $name] figures misses
        foreach line $misses {
            puts "$name: $line"
        }
        set failures [expr {$failures + int([luzar::figure $figures failures])}]
        set unknowns [expr {$unknowns + int([luzar::figure $figures reset_unknowns])}]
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
