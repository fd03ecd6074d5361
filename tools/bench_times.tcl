proc file_time {path} {
    return [exec stat --format=%.3Y $path]
}

# Every run is one single-threaded ngspice or tester process, so the span of its folder's file
# times stands for its CPU time.
proc run_seconds {folder} {
    set files [glob -nocomplain -type f -directory $folder *]
    set logs [lsearch -all -inline -regexp $files {/(run|command)\.log$}]
    if {[llength $logs] == 0} {
        error "no run.log or command.log in $folder"
    }
    set times [lmap path $files {file_time $path}]
    return [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
}

proc run_folders {folder} {
    set files [glob -nocomplain -type f -directory $folder *]
    if {[llength [lsearch -all -regexp $files {/(run|command)\.log$}]]} {
        return [list $folder]
    }
    set inner [lsort [glob -nocomplain -type d -directory $folder *]]
    if {[llength $inner] == 0} {
        error "no run.log or command.log in $folder"
    }
    set found {}
    foreach one $inner {
        lappend found {*}[run_folders $one]
    }
    return $found
}

proc bench_times {spec} {
    if {![file isdirectory $spec]} {
        error "no sign-off output folder $spec"
    }
    set result {}
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        set runs [run_folders $bench]
        if {[llength $runs] == 0} {
            error "bench folder $bench holds no run"
        }
        set total 0.0
        foreach run $runs {
            set total [expr {$total + [run_seconds $run]}]
        }
        lappend result [file tail $bench] [llength $runs] $total
    }
    if {[llength $result] == 0} {
        error "$spec holds no bench"
    }
    return $result
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh tools/bench_times.tcl SPEC_FOLDER"
        exit 2
    }
    if {[catch {bench_times [lindex $::argv 0]} times]} {
        puts stderr "bench_times: $times"
        exit 1
    }
    puts [format "%-10s %5s %9s %8s" bench runs total_s mean_s]
    foreach {bench runs total} $times {
        puts [format "%-10s %5d %9.1f %8.1f" $bench $runs $total [expr {$total / $runs}]]
    }
}
