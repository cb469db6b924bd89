#!/usr/bin/env tclsh
# EN returning during a shutdown: time from the return to the clock that stays, its first period
# and the shortest pulse of the run
#   tclsh tools/post_en_rewake.tcl ?WAVEFILE VDD?   (default: $SIGNOFF_DIR/en_rewake.txt, $SIGNOFF_VDD)

source [file join [file dirname [info script]] events.tcl]

# The deck returns EN this long after a CLK_RAW rising edge that follows the fall; a return that
# no edge precedes by this much means the stimulus missed its case.
set returnDelay 30e-9
set returnTolerance 10e-9

# The settled period is the mean of the last settledPeriods periods of the run, which must agree
# within steadySpread. The clock that stays begins at the first CLK rising edge after the return
# from which no period up to the end of the run exceeds stayLimit settled periods; a gated period
# is a whole number of periods, so 1.5 parts a gap from a period.
set settledPeriods 3
set steadySpread 1.1
set stayLimit 1.5

events::run post_en_rewake {
    set path [clock::wavefile $argv en_rewake.txt]
    set vdd [clock::supply $argv]
    set data [clock::load $path {time v(en) v(clk) v(xdut.clk_raw)}]
    set times [dict get $data time]
    set middle [expr {0.5 * $vdd}]

    # EN's fall and its return
    set enable [dict get $data v(en)]
    set enableFall [lindex [wave::crossings $times $enable $middle fall] 0]
    if {$enableFall eq ""} {
        error "EN never falls"
    }
    set enableReturn {}
    foreach rise [wave::crossings $times $enable $middle rise] {
        if {$rise > $enableFall} {
            set enableReturn $rise
            break
        }
    }
    if {$enableReturn eq ""} {
        error "EN does not return after its fall at [format %.4g $enableFall] s"
    }

    # the return's place: the CLK_RAW rising edges between EN's fall and its return
    lassign [clock::edges $times [dict get $data v(xdut.clk_raw)] $vdd] rawRises
    set rawLow [events::between $rawRises $enableFall $enableReturn]
    if {[llength $rawLow] == 0} {
        error "no CLK_RAW rising edge while EN is low"
    }
    set returnEdge [llength $rawLow]
    set delay [expr {$enableReturn - [lindex $rawLow end]}]
    if {abs($delay - $returnDelay) > $returnTolerance} {
        error [format "EN returns %.1f ns after CLK_RAW rising edge %d after its fall, not %.0f ns" \
            [expr {1e9 * $delay}] $returnEdge [expr {1e9 * $returnDelay}]]
    }

    # CLK after the return
    set clk [dict get $data v(clk)]
    lassign [clock::edges $times $clk $vdd] rises falls
    set after [events::between $rises $enableReturn [lindex $times end]]
    if {[llength $after] < $settledPeriods + 1} {
        error "fewer than [expr {$settledPeriods + 1}] CLK rising edges after EN returns"
    }
    set last [lrange $after end-$settledPeriods end]
    set periods {}
    foreach this [lrange $last 0 end-1] next [lrange $last 1 end] {
        lappend periods [expr {$next - $this}]
    }
    set shortestPeriod [tcl::mathfunc::min {*}$periods]
    set longestPeriod [tcl::mathfunc::max {*}$periods]
    if {$longestPeriod > $steadySpread * $shortestPeriod} {
        error [format "no clock that stays: the last %d periods of the run range from %.3f to %.3f us" \
            $settledPeriods [expr {1e6 * $shortestPeriod}] [expr {1e6 * $longestPeriod}]]
    }
    set period [expr {([lindex $last end] - [lindex $last 0]) / double($settledPeriods)}]

    if {[lindex $times end] - [lindex $after end] > $stayLimit * $period} {
        error [format "CLK stops %.3f us before the end of the run" \
            [expr {1e6 * ([lindex $times end] - [lindex $after end])}]]
    }

    # first edge of the clock that stays: walk back from the end while the periods are steady
    set first [expr {[llength $after] - 1}]
    while {$first > 0 &&
           [lindex $after $first] - [lindex $after [expr {$first - 1}]] <= $stayLimit * $period} {
        incr first -1
    }
    set stay [lindex $after $first]
    set firstPeriod [expr {[lindex $after [expr {$first + 1}]] - $stay}]

    # every whole pulse of the run, high and low
    set widths [clock::pulses $rises $falls]
    if {[llength $widths] < 2} {
        error "fewer than two CLK pulses in the run"
    }
    set shortest [tcl::mathfunc::min {*}$widths]

    puts [format "return_edge = %d" $returnEdge]
    puts [format "return_delay_ns = %.2f" [expr {1e9 * $delay}]]
    puts [format "wake_us = %.4f" [expr {1e6 * ($stay - $enableReturn)}]]
    puts [format "first_period_ratio = %.4f" [expr {$firstPeriod / $period}]]
    puts [format "min_pulse_frac = %.4f" [expr {$shortest / $period}]]
    puts [format "stray_pulses = %d" $first]
    puts [format "clk_glitches = %d" [events::glitches $times $clk $vdd]]
}
