package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
set report [file join $scratch all.out]
file delete $report
::tcltest::configure -testdir $here -tmpdir $scratch -outfile $report {*}$argv
set failed [::tcltest::runAllTests]

# The summary goes to a file first, so that the plain closing line can be read from it.
set channel [open $report]
set text [read $channel]
close $channel
puts -nonewline $text
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failures]} {
    puts "tests: no summary from tcltest"
    exit 1
}
puts "$passed passed, $failures failed, $skipped skipped"
exit [expr {$failed || $failures || $total == 0}]
