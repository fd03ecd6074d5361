namespace eval luzar {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# FIGURES IN A LOG
# Lines "name = number", as meas, print and echo write them. A meas of a
# maximum adds "at= time", which is dropped.
proc luzar::figures {text} {
    variable number
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s*=\\s*($number)(?:\\s+at=\\s*$number)?\\s*$" \
                $line -> name value]} {
            dict lappend found [string tolower $name] [expr {double($value)}]
        }
    }
    return $found
}

# Whole text of a file that must be there.
proc luzar::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One value of a figure that must have been printed exactly once.
proc luzar::figure {figures name} {
    set name [string tolower $name]
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "figure $name was printed [llength $values] times"
    }
    return [lindex $values 0]
}

# SIMULATION ERRORS
# Messages by which ngspice reports a run that must not be trusted, even
# when it goes on and exits with status 0.
proc luzar::log_errors {text} {
    set patterns {
        {timestep too small}
        {simulation\(s\) aborted}
        {failed!\s*$}
        {\merror\M}
        {not available}
        {unknown subckt}
        {unable to find definition}
        {fatal}
        {icarus shim failed}
    }
    set errors {}
    foreach line [split $text \n] {
        set lower [string tolower $line]
        foreach pattern $patterns {
            if {[regexp -- $pattern $lower]} {
                lappend errors [string trim $line]
                break
            }
        }
    }
    return $errors
}

# A log is complete when its last control line printed the end marker and
# no error was reported before it.
proc luzar::check_log {text marker} {
    set errors [luzar::log_errors $text]
    if {[llength $errors] > 0} {
        error "simulation reported: [join [lrange $errors 0 4] { | }]"
    }
    set figures [luzar::figures $text]
    if {![dict exists $figures $marker]} {
        error "simulation ended before its last step ($marker missing)"
    }
    return $figures
}

# TRIM CODE
# Signed code c from -31 to 31. TRIM5 set means c > 0.
proc luzar::signed_code {bits} {
    if {[llength $bits] != 6} {
        error "a trim code has six bits, got [llength $bits]"
    }
    set magnitude 0
    foreach k {4 3 2 1 0} {
        set bit [lindex $bits $k]
        if {$bit ni {0 1}} {
            error "trim bit $k is $bit"
        }
        set magnitude [expr {2 * $magnitude + $bit}]
    }
    set sign [lindex $bits 5]
    if {$sign ni {0 1}} {
        error "trim bit 5 is $sign"
    }
    return [expr {$sign ? $magnitude : -$magnitude}]
}

proc luzar::code_bits {code} {
    if {![string is integer -strict $code] || $code < -31 || $code > 31} {
        error "code $code is outside -31 to 31"
    }
    set magnitude [expr {abs($code)}]
    set bits {}
    foreach k {0 1 2 3 4} {
        lappend bits [expr {($magnitude >> $k) & 1}]
    }
    lappend bits [expr {$code > 0}]
    return $bits
}

# Logic level of a node voltage, which must sit within a tenth of the
# supply of a rail.
proc luzar::level {volts vdd} {
    if {$volts < 0.1 * $vdd} {
        return 0
    }
    if {$volts > 0.9 * $vdd} {
        return 1
    }
    error "node at [format %.3f $volts] V is at neither rail"
}

proc luzar::tap_of_vcm {vcm} {
    set tap [expr {int(floor(($vcm - 0.2) * 35 + 0.5))}]
    if {$tap < 0 || $tap > 7} {
        error "common mode $vcm V selects no tap"
    }
    return $tap
}

# WAVEFORMS
# wrdata writes "time value" pairs, one a line.
proc luzar::read_wave {path} {
    variable number
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set wave {}
    set previous -1e99
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^\\s*($number)\\s+($number)\\s*$" $line -> time value]} {
            error "$path: unreadable line '$line'"
        }
        if {$time < $previous} {
            error "$path: time runs backwards at $time"
        }
        set previous $time
        lappend wave $time $value
    }
    if {[llength $wave] < 4} {
        error "$path holds no waveform"
    }
    return $wave
}

# Value at a time, by linear interpolation.
proc luzar::value_at {wave time} {
    set last_time [lindex $wave 0]
    set last_value [lindex $wave 1]
    if {$time < $last_time} {
        error "time $time is before the waveform starts"
    }
    foreach {t v} $wave {
        if {$t >= $time} {
            if {$t == $last_time} {
                return $v
            }
            return [expr {$last_value + ($v - $last_value) * ($time - $last_time) / ($t - $last_time)}]
        }
        set last_time $t
        set last_value $v
    }
    error "time $time is after the waveform ends"
}

# Edges between two times. A level counts once it passes the band between
# 0.4 and 0.6 of the supply, so that a glitch through mid-supply is an edge.
proc luzar::edges {wave vdd from to} {
    set low [expr {0.4 * $vdd}]
    set high [expr {0.6 * $vdd}]
    set state ""
    set count 0
    foreach {t v} $wave {
        if {$t < $from} {
            continue
        }
        if {$t > $to} {
            break
        }
        if {$v > $high} {
            set now 1
        } elseif {$v < $low} {
            set now 0
        } else {
            continue
        }
        if {$state ne "" && $now != $state} {
            incr count
        }
        set state $now
    }
    if {$state eq ""} {
        error "no level between $from and $to"
    }
    return $count
}

# SEARCH
# The code of least absolute offset. Offsets that tie within the
# resolution go to the lower magnitude.
proc luzar::best_code {offsets} {
    set best ""
    dict for {code offset} $offsets {
        set size [expr {abs($offset)}]
        if {$best eq "" || $size < $least - 1e-12
                || ($size <= $least + 1e-12 && abs($code) < abs($best))} {
            set best $code
            set least $size
        }
    }
    if {$best eq ""} {
        error "no offsets to search"
    }
    return $best
}
