#!/usr/bin/env tclsh
# Writes the power_up_*, iref_loss_*, en_return_* and en_rewake_* cases for tests/test_events.tcl
# (generated files, committed with this script)
#   tclsh tests/cases/make_event_cases.tcl

set here [file dirname [file normalize [info script]]]
set vdd 1.8
set edge 2e-9

source [file join $here waveforms.tcl]

# Step list: level changes at the given times, starting from a level
proc steps {initial changes end} {
    global vdd edge
    set level [expr {$initial ? $vdd : 0}]
    set points [list 0 $level]
    foreach time $changes {
        set next [expr {$level ? 0 : $vdd}]
        lappend points [expr {$time - $edge / 2}] $level [expr {$time + $edge / 2}] $next
        set level $next
    }
    lappend points $end $level
    return $points
}

# columns is a list of name, points pairs; time samples every step and at every corner. A
# column named in scaled is multiplied by the supply column over its final value.
proc writeCase {name columns step end {scaled {}}} {
    global here
    set times {}
    for {set time 0.0} {$time <= $end} {set time [expr {$time + $step}]} {
        lappend times $time
    }
    foreach {column points} $columns {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set channel [open [file join $here $name] w]
    puts $channel " time [join [dict keys $columns]]"
    foreach time $times {
        set row [format " %.12e" $time]
        foreach {column points} $columns {
            set value [pwl $points $time]
            if {$column in $scaled} {
                set supply [dict get $columns v(vdd)]
                set value [expr {$value * [pwl $supply $time] / [lindex $supply end]}]
            }
            append row [format " %.6e" $value]
        }
        puts $channel $row
    }
    close $channel
}

proc repeat {count widths} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result {*}$widths
    }
    return $result
}

# power-up: RUN at 6 us, CLK_RAW from 6.3 us at 2 MHz with 40 % high, CLK from its fifth edge
set raw [repeat 16 {200e-9 300e-9}]
writeCase power_up_nominal.txt [list \
    v(vdd) [list 0 $vdd 14e-6 $vdd] \
    v(clk) [square 8.3e-6 [repeat 8 {200e-9 300e-9}] 14e-6] \
    v(xdut.clk_raw) [square 6.3e-6 $raw 14e-6] \
    v(xdut.run) [steps 0 {6e-6} 14e-6]] 20e-9 14e-6

# power-up with a runt on CLK at 6.9 us and the release at the third edge
set early [square 7.3e-6 [repeat 10 {200e-9 300e-9}] 14e-6]
set early [linsert $early 2 6.89e-6 0 6.9e-6 [expr {0.6 * $vdd}] 6.91e-6 0]
writeCase power_up_early.txt [list \
    v(vdd) [list 0 $vdd 14e-6 $vdd] \
    v(clk) $early \
    v(xdut.clk_raw) [square 6.3e-6 $raw 14e-6] \
    v(xdut.run) [steps 0 {6e-6} 14e-6]] 20e-9 14e-6

# power-up on a supply that reaches 1.8 V only at 8 us: RUN at 5 us and CLK_RAW from 5.3 us
# swing with the supply, and CLK is released on the fifth edge at 7.3 us, before the end of the ramp
writeCase power_up_ramp.txt [list \
    v(vdd) [list 0 0 8e-6 $vdd 14e-6 $vdd] \
    v(clk) [square 7.3e-6 [repeat 10 {200e-9 300e-9}] 14e-6] \
    v(xdut.clk_raw) [square 5.3e-6 [repeat 16 {200e-9 300e-9}] 14e-6] \
    v(xdut.run) [steps 0 {5e-6} 14e-6]] 20e-9 14e-6 {v(clk) v(xdut.clk_raw) v(xdut.run)}

# bias lost at 5 us: CLK stops low, EN falls at 7 us and RUN 0.5 us later
writeCase iref_loss_asleep.txt [list \
    v(en) [steps 0 {0.2e-6 7e-6} 10e-6] \
    v(clk) [square 3e-6 [repeat 4 {250e-9 250e-9}] 10e-6] \
    v(ready) [steps 0 {3e-6 7.5e-6} 10e-6] \
    v(xdut.run) [steps 0 {0.2e-6 7.5e-6} 10e-6]] 20e-9 10e-6

# bias lost with CLK parked high: RUN never falls
writeCase iref_loss_stuck.txt [list \
    v(en) [steps 0 {0.2e-6 7e-6} 10e-6] \
    v(clk) [square 3e-6 [concat [repeat 4 {250e-9 250e-9}] 250e-9] 10e-6] \
    v(ready) [steps 0 {3e-6} 10e-6] \
    v(xdut.run) [steps 0 {0.2e-6} 10e-6]] 20e-9 10e-6

# EN low 4.5 to 5.0 us: the gate closes for two periods and reopens, RUN stays high
set clean [concat [repeat 4 {250e-9 250e-9}] {250e-9 1250e-9} [repeat 8 {250e-9 250e-9}]]
writeCase en_return_clean.txt [list \
    v(en) [steps 0 {0.2e-6 4.5e-6 5.0e-6} 10.5e-6] \
    v(clk) [square 2.5e-6 $clean 10.5e-6] \
    v(xdut.run) [steps 0 {0.2e-6} 10.5e-6]] 20e-9 10.5e-6

# RUN low for 50 ns and later for 2 us, with a 100 ns CLK pulse, and the other order
set short [concat [repeat 4 {250e-9 250e-9}] {100e-9 400e-9} [repeat 6 {250e-9 250e-9}]]
writeCase en_return_runt_first.txt [list \
    v(en) [steps 0 {0.2e-6 4.5e-6 4.6e-6} 10.5e-6] \
    v(clk) [square 2.5e-6 [concat $short [repeat 2 {250e-9 250e-9}]] 10.5e-6] \
    v(xdut.run) [steps 0 {0.2e-6 5.0e-6 5.05e-6 7.0e-6 9.0e-6} 10.5e-6]] 20e-9 10.5e-6
writeCase en_return_runt_last.txt [list \
    v(en) [steps 0 {0.2e-6 4.5e-6 4.6e-6} 10.5e-6] \
    v(clk) [square 2.5e-6 [concat $short [repeat 2 {250e-9 250e-9}]] 10.5e-6] \
    v(xdut.run) [steps 0 {0.2e-6 5.0e-6 7.0e-6 9.0e-6 9.05e-6} 10.5e-6]] 20e-9 10.5e-6

# reference lost at 5 us and back at 8 us, EN high: CLK_RAW stops after its fall at 4.75 us and
# restarts at 8.2 us, and CLK returns on the fifth edge at 10.2 us; READY falls at 4.9 us
set reference {0 10e-6 5e-6 10e-6 5.02e-6 0 8e-6 0 8.02e-6 10e-6 14.5e-6 10e-6}
set rawReturn [square 2e-6 [concat [repeat 5 {250e-9 250e-9}] {250e-9 3450e-9} [repeat 12 {250e-9 250e-9}]] 14.5e-6]
writeCase iref_return_clean.txt [list \
    i(vref) $reference \
    v(clk) [square 2e-6 [concat [repeat 5 {250e-9 250e-9}] {250e-9 5450e-9} [repeat 8 {250e-9 250e-9}]] 14.5e-6] \
    v(ready) [steps 0 {2e-6 4.9e-6 10.2e-6} 14.5e-6] \
    v(xdut.clk_raw) $rawReturn] 20e-9 14.5e-6

# the last CLK pulse cut to 50 ns, READY falling only at 6.2 us and CLK back on the fourth edge
writeCase iref_return_cut.txt [list \
    i(vref) $reference \
    v(clk) [square 2e-6 [concat [repeat 5 {250e-9 250e-9}] {50e-9 5150e-9} [repeat 9 {250e-9 250e-9}]] 14.5e-6] \
    v(ready) [steps 0 {2e-6 6.2e-6 9.7e-6} 14.5e-6] \
    v(xdut.clk_raw) $rawReturn] 20e-9 14.5e-6

# whole pulses until the loss, a 75 ns first pulse after the return, READY falling at 4.55 us
writeCase iref_return_late.txt [list \
    i(vref) $reference \
    v(clk) [square 2e-6 [concat [repeat 5 {250e-9 250e-9}] {250e-9 5450e-9} {75e-9 425e-9} [repeat 7 {250e-9 250e-9}]] 14.5e-6] \
    v(ready) [steps 0 {2e-6 4.55e-6 10.2e-6} 14.5e-6] \
    v(xdut.clk_raw) $rawReturn] 20e-9 14.5e-6

# the reference never returns
writeCase iref_return_lost.txt [list \
    i(vref) {0 10e-6 5e-6 10e-6 5.02e-6 0 14.5e-6 0} \
    v(clk) [square 2e-6 [concat [repeat 5 {250e-9 250e-9}] {250e-9 250e-9}] 14.5e-6] \
    v(ready) [steps 0 {2e-6 4.9e-6} 14.5e-6] \
    v(xdut.clk_raw) [square 2e-6 [repeat 6 {250e-9 250e-9}] 14.5e-6]] 20e-9 14.5e-6

# as the clean case, with the 22 uA spike that charges the reference diode as RUN closes its switch
writeCase iref_return_spike.txt [list \
    i(vref) [concat {0 0 0.19e-6 0 0.2e-6 22e-6 0.21e-6 10e-6} [lrange $reference 2 end]] \
    v(clk) [square 2e-6 [concat [repeat 5 {250e-9 250e-9}] {250e-9 5450e-9} [repeat 8 {250e-9 250e-9}]] 14.5e-6] \
    v(ready) [steps 0 {2e-6 4.9e-6 10.2e-6} 14.5e-6] \
    v(xdut.clk_raw) $rawReturn] 20e-9 14.5e-6

# EN returning during a shutdown. CLK_RAW runs at 2 MHz from 1 us (rising edges on the half
# microsecond), EN rises at 0.2 us and falls at 4.6 us, and CLK is released from 2 us. A case
# gives the times at which EN changes after its fall, CLK, and the times at which RUN changes.
set rawRunning [square 1e-6 [repeat 26 {250e-9 250e-9}] 14e-6]

proc rewakeCase {name enChanges clk runChanges {raw {}}} {
    global rawRunning
    if {$raw eq ""} {
        set raw $rawRunning
    }
    writeCase $name [list \
        v(en) [steps 0 [concat 0.2e-6 4.6e-6 $enChanges] 14e-6] \
        v(clk) $clk \
        v(xdut.clk_raw) $raw \
        v(xdut.run) [steps 0 $runChanges 14e-6]] 20e-9 14e-6
}

# Return 30 ns after the second CLK_RAW rising edge (5.5 us): a lone 100 ns pulse at 6.0 us, no
# pulse at 6.5 and 7.0 us, and the clock that stays from 7.5 us, 1.97 us after the return. An
# earlier pulse at 3.0 us is 150 ns high; the case after it swaps the two widths.
proc rewakeClock {early lone} {
    return [square 2e-6 [concat [repeat 2 {250e-9 250e-9}] [list $early [expr {500e-9 - $early}]] \
        [repeat 5 {250e-9 250e-9}] [list $lone [expr {1500e-9 - $lone}]] [repeat 13 {250e-9 250e-9}]] 14e-6]
}
rewakeCase en_rewake_gap.txt {5.53e-6} [rewakeClock 150e-9 100e-9] {0.2e-6}
rewakeCase en_rewake_gap_swapped.txt {5.53e-6} [rewakeClock 100e-9 150e-9] {0.2e-6}

# Return 30 ns after the third CLK_RAW rising edge (6.0 us) finds the stop taken: RUN falls at
# 6.5 us and CLK_RAW stops, RUN rises at 7.0 us and CLK_RAW restarts at 8.0 us. CLK comes back at
# 10.0 us with a first period of 600 ns, then 500 ns: 3.97 us after the return, ratio 1.2.
set rawSleep [square 1e-6 [concat [repeat 10 {250e-9 250e-9}] {250e-9 1750e-9} {300e-9 300e-9} \
    [repeat 10 {250e-9 250e-9}]] 14e-6]
rewakeCase en_rewake_sleep.txt {6.03e-6} [square 2e-6 [concat [repeat 7 {250e-9 250e-9}] \
    {250e-9 4250e-9} {300e-9 300e-9} [repeat 7 {250e-9 250e-9}]] 14e-6] {0.2e-6 6.5e-6 7.0e-6} $rawSleep

# EN returning 200 ns after the second CLK_RAW rising edge: not the deck's case
rewakeCase en_rewake_late.txt {5.7e-6} [rewakeClock 250e-9 250e-9] {0.2e-6}

# CLK stops at 9.5 us after the return and stays low to the end
rewakeCase en_rewake_stops.txt {5.53e-6} [square 2e-6 [concat [repeat 8 {250e-9 250e-9}] \
    {250e-9 1250e-9} [repeat 4 {250e-9 250e-9}]] 14e-6] {0.2e-6}

# CLK comes back only at 12.5 us, two periods before the end of the run
rewakeCase en_rewake_short.txt {5.53e-6} [square 2e-6 [concat [repeat 8 {250e-9 250e-9}] \
    {250e-9 6250e-9} [repeat 3 {250e-9 250e-9}]] 14e-6] {0.2e-6}

# EN falls and never returns
rewakeCase en_rewake_no_return.txt {} [square 2e-6 [repeat 6 {250e-9 250e-9}] 14e-6] {0.2e-6 6.5e-6}
