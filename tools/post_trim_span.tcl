#!/usr/bin/env tclsh
# Trim span: CLK_RAW frequency at codes 0, 8 and 15 and the two ends against code 8
#   tclsh tools/post_trim_span.tcl ?PREFIX VDD?   (default: $SIGNOFF_DIR/trim_span, $SIGNOFF_VDD)

source [file join [file dirname [info script]] clock.tcl]

set codes {0 8 15}

# The first rising edges carry the start-up, so the period is taken from the edges after them.
set startEdges 2
set settledPeriods 3

# Settled CLK_RAW frequency in MHz from one code's waveform
proc frequency {path vdd} {
    global startEdges settledPeriods
    return [clock::settledFrequency $path v(xdut.clk_raw) $vdd $startEdges $settledPeriods]
}

proc main {arguments} {
    global codes env
    if {[llength $arguments] >= 1} {
        set prefix [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set prefix [file join $env(SIGNOFF_DIR) trim_span]
    } else {
        error "no waveform prefix given and SIGNOFF_DIR is not set"
    }
    set vdd [clock::supply $arguments]

    foreach code $codes {
        set path ${prefix}_$code.txt
        if {![file readable $path]} {
            error "no waveform for code $code ($path)"
        }
        dict set result $code [frequency $path $vdd]
    }

    set middle [dict get $result 8]
    foreach code $codes {
        puts [format "f%d_mhz = %.4f" $code [dict get $result $code]]
    }
    puts [format "down_pct = %.3f" [expr {100.0 * ([dict get $result 0] / $middle - 1)}]]
    puts [format "up_pct = %.3f" [expr {100.0 * ([dict get $result 15] / $middle - 1)}]]
}

if {[catch {main $argv} message]} {
    puts stderr "post_trim_span: $message"
    exit 1
}
