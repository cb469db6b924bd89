#!/usr/bin/env tclsh
# Writes the startup_*.txt cases for tests/test_post_startup.tcl (generated files, committed with this script)
#   tclsh tests/cases/make_startup_cases.tcl

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]
set half 0.25e-6
set step 5e-9
set end 4e-6
set runRise 0.2e-6

# E1 - E2 of one state: zero before begin, a sine of small volts from begin, of 0.35 V from full,
# zero again from stop. The changes fall on zero crossings, so the full swing starts exactly at full.
proc difference {time begin full stop {small 0.15}} {
    global pi half
    if {$time < $begin || $time >= $stop} {
        return 0.0
    }
    set amplitude [expr {$time < $full ? $small : 0.35}]
    return [expr {$amplitude * sin($pi * ($time - $begin) / $half)}]
}

proc writeCase {name stateA stateB} {
    global here step end runRise
    set channel [open [file join $here $name] w]
    puts $channel [format "%-16s %-16s %-16s %-16s %-16s %-16s" time v(e1a) v(e2a) v(e1b) v(e2b) v(runa)]
    set count [expr {int(round($end / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $step}]
        set a [difference $time {*}$stateA]
        set b [difference $time {*}$stateB]
        set run [expr {$time < $runRise ? 0.0 : ($time < $runRise + 1e-9 ? 1.8 * ($time - $runRise) / 1e-9 : 1.8)}]
        puts $channel [format "%.9e %.9e %.9e %.9e %.9e %.9e" $time \
            [expr {1.625 + 0.5 * $a}] [expr {1.625 - 0.5 * $a}] \
            [expr {1.625 + 0.5 * $b}] [expr {1.625 - 0.5 * $b}] $run]
    }
    close $channel
}

# state b worst: a full from 0.8 us (0.6 us after RUN), b full from 1.05 us
writeCase startup_b_worst.txt {0.3e-6 0.8e-6 1e9} {0.05e-6 1.05e-6 1e9}

# state a worst: a full from 1.3 us (1.1 us after RUN), b full from 0.3 us
writeCase startup_a_worst.txt {0.3e-6 1.3e-6 1e9} {0.05e-6 0.3e-6 1e9}

# state b rests: its swing stays at 1 mV
writeCase startup_b_rests.txt {0.3e-6 0.8e-6 1e9} {0.05e-6 1e9 1e9 0.001}

# state a stops swinging at 2 us
writeCase startup_a_stops.txt {0.3e-6 0.8e-6 2e-6} {0.05e-6 1.05e-6 1e9}

# a number field garbled
set channel [open [file join $here startup_b_worst.txt]]
set lines [split [string trimright [read $channel]] \n]
close $channel
lset lines 200 [string map {e-07 x-07} [lindex $lines 200]]
set channel [open [file join $here startup_garbled.txt] w]
puts $channel [join $lines \n]
close $channel
