#!/usr/bin/env tclsh
# Runs the project's own tests and prints one closing line: N passed, N failed

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0

# tcltest files
foreach test [lsort [glob -nocomplain -directory tests test_*.tcl]] {
    set status [catch {exec tclsh $test 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed [expr {$fail + $skip}]
    } else {
        puts "[file tail $test]: no tcltest summary, counted as one failure"
        incr failed
    }
    if {$status && ![info exists fail]} {
        incr failed
    }
    unset -nocomplain total pass skip fail
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
