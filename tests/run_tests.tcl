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

# sequencer logic tests
set seqRunner [file join tests seq run.tcl]
if {![file exists $seqRunner]} {
    puts "tests/seq: runner missing, counted as one failure"
    incr failed
} else {
    set status [catch {exec tclsh $seqRunner 2>@1} output]
    puts $output
    if {[regexp -line {^(\d+) passed, (\d+) failed$} $output -> pass fail]} {
        incr passed $pass
        incr failed $fail
        if {$status && $fail == 0} {
            incr failed
        }
    } else {
        puts "tests/seq: no closing line, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
