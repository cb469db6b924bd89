#!/usr/bin/env tclsh
# Whole-circuit clock figures: frequency, wake-up, first period, pulses, active current
#   tclsh tools/post_top.tcl ?WAVEFILE VDD?   (default: $SIGNOFF_DIR/top.txt, $SIGNOFF_VDD)

source [file join [file dirname [info script]] clock.tcl]

# Released edges are counted over this window after the first released edge, and the settled
# period and current are taken over the last part of the run.
set countWindow 8e-6
set settleWindow 3e-6

proc main {arguments} {
    global countWindow settleWindow
    set path [clock::wavefile $arguments top.txt]
    set vdd [clock::supply $arguments]
    set data [clock::load $path {time v(en) v(clk) itotal}]
    set times [dict get $data time]
    set end [lindex $times end]

    # enable and release
    set enable [lindex [wave::crossings $times [dict get $data v(en)] [expr {0.5 * $vdd}] rise] 0]
    if {$enable eq ""} {
        error "top: EN never rises"
    }
    lassign [clock::edges $times [dict get $data v(clk)] $vdd] rises falls
    set released {}
    foreach edge $rises {
        if {$edge > $enable} {
            lappend released $edge
        }
    }
    if {[llength $released] < 2} {
        error "top: fewer than two CLK rising edges after EN"
    }
    set release [lindex $released 0]
    if {$end < $release + $countWindow} {
        error "top: the run ends [format %.3g $end] s, before the counting window closes"
    }

    # settled period and current
    set period [clock::period $released [expr {$end - $settleWindow}] $end]
    set inside {}
    foreach edge $released {
        if {$edge >= $end - $settleWindow} {
            lappend inside $edge
        }
    }
    set current [clock::mean $times [dict get $data itotal] [lindex $inside 0] [lindex $inside end]]

    # released edges and pulses
    set count 0
    foreach edge $released {
        if {$edge < $release + $countWindow} {
            incr count
        }
    }
    set fallsAfter {}
    foreach edge $falls {
        if {$edge > $release} {
            lappend fallsAfter $edge
        }
    }
    set widths [clock::pulses $released $fallsAfter]
    if {[llength $widths] < 2} {
        error "top: fewer than two released pulses"
    }
    set shortest [tcl::mathfunc::min {*}$widths]

    puts [format "freq_mhz = %.4f" [expr {1e-6 / $period}]]
    puts [format "wake_us = %.4f" [expr {1e6 * ($release - $enable)}]]
    puts [format "first_period_ratio = %.4f" [expr {([lindex $released 1] - $release) / $period}]]
    puts [format "min_pulse_frac = %.4f" [expr {$shortest / $period}]]
    puts [format "iactive_ua = %.3f" [expr {1e6 * $current}]]
    puts [format "released_edges = %d" $count]
}

if {[catch {main $argv} message]} {
    puts stderr "post_top: $message"
    exit 1
}
