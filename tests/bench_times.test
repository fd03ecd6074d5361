package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools bench_times.tcl]

proc make_run {folder start seconds log} {
    file mkdir $folder
    foreach {name offset} [list cells.spice 0 $log $seconds] {
        set path [file join $folder $name]
        close [open $path w]
        file mtime $path [expr {$start + $offset}]
    }
}

set root [makeDirectory bench_times]

test bench_times-known {two benches with runs of unequal length, in both orders} -setup {
    file delete -force $root/spec
    make_run $root/spec/delay/tt_vcm_0.2 1000000 30 run.log
    make_run $root/spec/delay/tt_vcm_0.4 1000100 10 run.log
    make_run $root/spec/function/tt 1000200 90 command.log
} -body {
    bench_times $root/spec
} -result {delay 2 40.0 function 1 90.0}

test bench_times-sample-folders {runs one level deeper are found} -setup {
    file delete -force $root/spec
    make_run $root/spec/offset/tt/seed_2 2000000 7 run.log
    make_run $root/spec/offset/tt/seed_1 2000050 3 run.log
} -body {
    bench_times $root/spec
} -result {offset 2 10.0}

test bench_times-missing {a missing output folder fails} -body {
    bench_times $root/nothing
} -returnCodes error -match glob -result {no sign-off output folder*}

test bench_times-no-log {a run folder with no log fails} -setup {
    file delete -force $root/spec
    file mkdir $root/spec/gain/tt
    close [open $root/spec/gain/tt/cells.spice w]
} -body {
    bench_times $root/spec
} -returnCodes error -match glob -result {no run.log or command.log in*}

test bench_times-one-run-lost {a run folder with no log beside good runs fails} -setup {
    file delete -force $root/spec
    make_run $root/spec/gain/tt_vcm_0.2 3000000 5 run.log
    file mkdir $root/spec/gain/tt_vcm_0.4
    close [open $root/spec/gain/tt_vcm_0.4/cells.spice w]
} -body {
    bench_times $root/spec
} -returnCodes error -match glob -result {no run.log or command.log in*tt_vcm_0.4}

test bench_times-empty {an output folder with no bench fails} -setup {
    file delete -force $root/spec
    file mkdir $root/spec
} -body {
    bench_times $root/spec
} -returnCodes error -match glob -result {*holds no bench*}

cleanupTests
