#!/usr/bin/env tclsh
# Runs every tests/*_test.tcl; each prints PASS/FAIL lines and ends with "N failed". Exit 1 on any failure.
set dir [file dirname [file normalize [info script]]]
set failed 0; set ran 0
foreach t [lsort [glob -directory $dir *_test.tcl]] {
    set out [exec tclsh $t 2>@1]
    puts $out
    if {![regexp {(\d+) failed$} [string trim $out] -> n]} { puts "FAIL $t: no summary line"; incr failed; continue }
    incr failed $n; incr ran
}
puts "tests: $ran files, $failed failed"
exit [expr {$failed ? 1 : 0}]
