#!/usr/bin/env tclsh
# Core start-up time, worst of the sleep preset and the balanced state
#   tclsh tools/post_startup.tcl ?WAVEFILE?   (default: $SIGNOFF_DIR/startup.txt)

source [file join [file dirname [info script]] wave.tcl]

namespace eval startup {
    # Full swing: the half periods of E1 - E2 are the stretches between its zero crossings, and
    # the settled swing is the mean peak of the last three. The core swings fully from the first
    # crossing after which every half period peaks at 90 % of the settled swing or more. A
    # settled swing under 0.1 V is a core at rest, and a run whose crossings stop two half
    # periods before its end has stopped oscillating.
    variable fullShare 0.9
    variable settledHalves 3
    variable minimumSwing 0.1
    variable minimumHalves 4
}

# Start of full swing in the difference signal, counted from time from
proc startup::start_time {times difference from} {
    variable fullShare
    variable settledHalves
    variable minimumSwing
    variable minimumHalves

    set crossings [lsort -real [concat \
        [wave::crossings $times $difference 0 rise] [wave::crossings $times $difference 0 fall]]]
    set after {}
    foreach crossing $crossings {
        if {$crossing >= $from} {
            lappend after $crossing
        }
    }
    if {[llength $after] < $settledHalves + 1} {
        error "startup: [llength $after] crossings after [format %.3g $from] s, the core never swings"
    }

    # peak of each half period
    set peaks {}
    foreach start [lrange $after 0 end-1] stop [lrange $after 1 end] {
        set peak 0.0
        foreach time $times value $difference {
            if {$time > $start && $time < $stop && abs($value) > $peak} {
                set peak [expr {abs($value)}]
            }
        }
        lappend peaks $peak
    }
    set settled [expr {[tcl::mathop::+ {*}[lrange $peaks end-[expr {$settledHalves - 1}] end]] / double($settledHalves)}]
    if {$settled < $minimumSwing} {
        error "startup: settled swing [format %.3g $settled] V, the core never swings fully"
    }
    set half [expr {([lindex $after end] - [lindex $after 0]) / double([llength $after] - 1)}]
    if {[lindex $times end] - [lindex $after end] > 2 * $half} {
        error "startup: the crossings stop at [format %.3g [lindex $after end]] s, the core does not keep swinging"
    }

    # first crossing followed only by full half periods
    set first [llength $peaks]
    for {set i [expr {[llength $peaks] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $peaks $i] < $fullShare * $settled} {
            break
        }
        set first $i
    }
    if {[llength $peaks] - $first < $minimumHalves} {
        error "startup: only [expr {[llength $peaks] - $first}] full half periods at the end of the run"
    }
    return [expr {[lindex $after $first] - $from}]
}

proc startup::main {arguments} {
    global env
    if {[llength $arguments] >= 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) startup.txt]
    } else {
        error "startup: no waveform file given and SIGNOFF_DIR is not set"
    }
    set data [wave::read $path]
    foreach column {time v(e1a) v(e2a) v(e1b) v(e2b) v(runa)} {
        if {![dict exists $data $column]} {
            error "startup: $path has no column $column"
        }
    }
    set times [dict get $data time]

    # RUN rising in state a
    set run [dict get $data v(runa)]
    set high [tcl::mathfunc::max {*}$run]
    if {$high < 0.5} {
        error "startup: RUN never rises in state a"
    }
    set rise [lindex [wave::crossings $times $run [expr {0.5 * $high}] rise] 0]
    if {$rise eq ""} {
        error "startup: RUN never rises in state a"
    }

    # both states
    # RUN is high from the start in state b, so its time counts from zero.
    set result {}
    foreach state {a b} from [list $rise 0.0] {
        set difference {}
        foreach e1 [dict get $data v(e1$state)] e2 [dict get $data v(e2$state)] {
            lappend difference [expr {$e1 - $e2}]
        }
        dict set result $state [expr {1e6 * [start_time $times $difference $from]}]
    }
    puts [format "start_a_us = %.4f" [dict get $result a]]
    puts [format "start_b_us = %.4f" [dict get $result b]]
    puts [format "start_us = %.4f" [tcl::mathfunc::max [dict get $result a] [dict get $result b]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]] && [catch {startup::main $argv} message]} {
    puts stderr $message
    exit 1
}
