#!/usr/bin/env tclsh
# Writes the clock_*.txt cases for tests/test_clock.tcl (generated files, committed with this script)
#   tclsh tests/cases/make_clock_cases.tcl

set here [file dirname [file normalize [info script]]]
set vdd 1.8
set edge 2e-9

source [file join $here waveforms.tcl]

# One sample every step plus every corner of the clock, so edges are exact
proc writeCase {name clock enable extra step end} {
    global here vdd
    set times {}
    for {set time 0.0} {$time <= $end} {set time [expr {$time + $step}]} {
        lappend times $time
    }
    foreach {time value} $clock {
        lappend times $time
    }
    foreach {time value} $enable {
        lappend times $time
    }
    set times [lsort -real -unique $times]
    set channel [open [file join $here $name] w]
    puts $channel " time v(en) v(clk) itotal"
    foreach time $times {
        set clockValue [pwl $clock $time]
        # 100 uA baseline and 20 uA more while CLK is high
        set current [expr {100e-6 + 20e-6 * $clockValue / $vdd}]
        set current [expr {$current + [{*}$extra $time]}]
        puts $channel [format " %.12e %.6e %.6e %.6e" $time [pwl $enable $time] $clockValue $current]
    }
    close $channel
}

proc noExtra {time} {
    return 0.0
}

set enable [list 0 0 0.995e-6 0 1.005e-6 $vdd 12e-6 $vdd]
set nominal {}
for {set i 0} {$i < 36} {incr i} {
    lappend nominal 200e-9 300e-9
}

# Nominal: release at 3 us, 2 MHz, 40 % duty
writeCase clock_nominal.txt [square 3e-6 $nominal 12e-6] $enable noExtra 50e-9 12e-6

# First released period 10 % long
writeCase clock_stretched_first.txt [square 3e-6 [concat {220e-9 330e-9} [lrange $nominal 2 end]] 12e-6] \
    $enable noExtra 50e-9 12e-6

# A short high pulse early and a longer-but-short low pulse later, and the other way round
set shortHighFirst [lreplace $nominal 4 4 100e-9]
set shortHighFirst [lreplace $shortHighFirst 5 5 400e-9]
set shortHighFirst [lreplace $shortHighFirst 15 15 150e-9]
set shortHighFirst [lreplace $shortHighFirst 16 16 350e-9]
writeCase clock_short_high_first.txt [square 3e-6 $shortHighFirst 12e-6] $enable noExtra 50e-9 12e-6
set shortLowFirst [lreplace $nominal 5 5 150e-9]
set shortLowFirst [lreplace $shortLowFirst 6 6 350e-9]
set shortLowFirst [lreplace $shortLowFirst 14 14 100e-9]
set shortLowFirst [lreplace $shortLowFirst 15 15 400e-9]
writeCase clock_short_low_first.txt [square 3e-6 $shortLowFirst 12e-6] $enable noExtra 50e-9 12e-6

# A runt to 60 % of the supply at 2 us, before the release at 3 us
set runt [square 3e-6 $nominal 12e-6]
set runt [linsert $runt 2 1.99e-6 0 2.0e-6 [expr {0.6 * $vdd}] 2.01e-6 0]
writeCase clock_runt.txt $runt $enable noExtra 50e-9 12e-6

# Run that stops 6 us after the release
writeCase clock_short_run.txt [square 3e-6 [lrange $nominal 0 23] 9e-6] \
    [list 0 0 0.995e-6 0 1.005e-6 $vdd 9e-6 $vdd] noExtra 50e-9 9e-6
