# Tests of the totals that the sequencer testbench reads from its simulation logs

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

set benchScript [file join $root tests seq_bench run.tcl]

proc benchFigures {args} {
    global benchScript cases
    set logs {}
    foreach name $args {
        lappend logs [file join $cases $name]
    }
    set result {}
    foreach line [split [exec tclsh $benchScript --read {*}$logs] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set result $figure $value
        }
    }
    return $result
}

proc benchError {name} {
    global benchScript cases
    if {[catch {exec tclsh $benchScript --read [file join $cases $name]} message]} {
        return $message
    }
    return "no error, printed: $message"
}

test bench-clean "a clean log gives no failure and no unknown output" -body {
    set result [benchFigures seq_bench_clean.txt]
    list [dict get $result failures] [dict get $result unknown_outputs]
} -result {0 0}

test bench-sums "failures and unknown outputs add up over the logs, in either order" -body {
    set forward [benchFigures seq_bench_failures.txt seq_bench_unknown.txt]
    set backward [benchFigures seq_bench_unknown.txt seq_bench_clean.txt seq_bench_failures.txt]
    list [dict get $forward failures] [dict get $forward unknown_outputs] \
        [dict get $backward failures] [dict get $backward unknown_outputs]
} -result {2 1 2 1}

test bench-miscounted "a FAIL line that the total leaves out fails" -body {
    benchError seq_bench_miscounted.txt
} -match glob -result {seq_bench: *seq_bench_miscounted.txt reports 0 failures but has 1 FAIL lines}

test bench-cut "a log without its totals fails" -body {
    benchError seq_bench_cut.txt
} -match glob -result {seq_bench: *seq_bench_cut.txt has no single 'failures = N' line}

test bench-twice "a log with two totals fails" -body {
    benchError seq_bench_twice.txt
} -match glob -result {seq_bench: *seq_bench_twice.txt has no single 'failures = N' line}

test bench-missing "a missing log fails" -body {
    benchError seq_bench_no_such.txt
} -match glob -result {seq_bench: *seq_bench_no_such.txt is missing}

test bench-return-worst "the latest clock that stays over the return logs, in either order" -body {
    set forward [benchFigures seq_bench_return_early.txt seq_bench_return_late.txt]
    set backward [benchFigures seq_bench_return_late.txt seq_bench_clean.txt seq_bench_return_early.txt]
    list [dict get $forward return_wake_us] [dict get $forward failures] \
        [dict get $backward return_wake_us] [dict get $backward failures]
} -result {5.1449 1 5.1449 1}

test bench-return-none "logs without a return sweep print no return figure" -body {
    dict exists [benchFigures seq_bench_clean.txt seq_bench_failures.txt] return_wake_us
} -result 0

test bench-return-cut "a return log without its figure fails" -body {
    benchError seq_bench_return_cut.txt
} -match glob -result {seq_bench: *seq_bench_return_cut.txt has no single 'return_wake_us = X' line}

test bench-return-garbled "a return figure that is not a number fails" -body {
    benchError seq_bench_return_garbled.txt
} -match glob -result {seq_bench: *seq_bench_return_garbled.txt has no single 'return_wake_us = X' line}

cleanupTests
