#!/usr/bin/env tclsh
# Writes the trim_span_*.txt cases for tests/test_post_trim_span.tcl (generated files, committed with this script)
#   tclsh tests/cases/make_trim_span_cases.tcl

set here [file dirname [file normalize [info script]]]
set vdd 1.8
set edge 2e-9
set step 10e-9
set end 5e-6

source [file join $here waveforms.tcl]

# CLK_RAW of one code: low until 0.5 us, two start-up periods 30 % long, then the settled
# frequency at half duty. A runt is a pulse to 60 % of the supply that is no edge.
proc clockRaw {frequency {count 20} {runt {}}} {
    global end
    set period [expr {1e-6 / $frequency}]
    set widths {}
    for {set i 0} {$i < $count} {incr i} {
        set stretch [expr {$i < 2 ? 1.3 : 1.0}]
        lappend widths [expr {0.5 * $stretch * $period}] [expr {0.5 * $stretch * $period}]
    }
    set points [square 0.5e-6 $widths $end]
    if {$runt ne ""} {
        set points [insertRunt $points $runt]
    }
    return $points
}

# A 20 ns pulse to 60 % of the supply at time, inside a low phase
proc insertRunt {points time} {
    global vdd
    set result {}
    set done 0
    foreach {pointTime value} $points {
        if {!$done && $pointTime > $time} {
            lappend result $time 0 [expr {$time + 10e-9}] [expr {0.6 * $vdd}] [expr {$time + 20e-9}] 0
            set done 1
        }
        lappend result $pointTime $value
    }
    return $result
}

proc writeCase {name points} {
    global here step end
    set times {}
    for {set time 0.0} {$time <= $end} {set time [expr {$time + $step}]} {
        lappend times $time
    }
    foreach {time value} $points {
        if {$time <= $end} {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set channel [open [file join $here $name] w]
    puts $channel " time v(xdut.clk_raw)"
    foreach time $times {
        puts $channel [format " %.12e %.6e" $time [pwl $points $time]]
    }
    close $channel
}

# Nominal: 1.6, 2.0 and 2.6 MHz, so -20 % and +30 %
writeCase trim_span_nominal_0.txt [clockRaw 1.6]
writeCase trim_span_nominal_8.txt [clockRaw 2.0]
writeCase trim_span_nominal_15.txt [clockRaw 2.6]

# Inverted law: code 0 fast and code 15 slow, so +30 % and -20 %
writeCase trim_span_inverted_0.txt [clockRaw 2.6]
writeCase trim_span_inverted_8.txt [clockRaw 2.0]
writeCase trim_span_inverted_15.txt [clockRaw 1.6]

# A runt in a settled low phase of code 8
writeCase trim_span_runt_0.txt [clockRaw 1.6]
writeCase trim_span_runt_8.txt [clockRaw 2.0 20 2.2e-6]
writeCase trim_span_runt_15.txt [clockRaw 2.6]

# Code 15 stops after five rising edges, one short of three settled periods
writeCase trim_span_short_0.txt [clockRaw 1.6]
writeCase trim_span_short_8.txt [clockRaw 2.0]
writeCase trim_span_short_15.txt [clockRaw 2.6 5]

# Code 15 not written
writeCase trim_span_missing_0.txt [clockRaw 1.6]
writeCase trim_span_missing_8.txt [clockRaw 2.0]
