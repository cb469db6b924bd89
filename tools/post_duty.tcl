#!/usr/bin/env tclsh
# Duty cycle of the released clock over its whole periods after the first one
#   tclsh tools/post_duty.tcl ?WAVEFILE VDD?   (default: $SIGNOFF_DIR/duty.txt, $SIGNOFF_VDD)

source [file join [file dirname [info script]] clock.tcl]

proc main {arguments} {
    set path [clock::wavefile $arguments duty.txt]
    set vdd [clock::supply $arguments]
    set data [clock::load $path {time v(clk)}]
    set times [dict get $data time]
    lassign [clock::edges $times [dict get $data v(clk)] $vdd] rises falls

    # The first released period is left out, and the duty run stops one period later
    if {[llength $rises] < 3} {
        error "duty: fewer than three CLK rising edges"
    }
    set duty [clock::duty $rises $falls [lindex $rises 1] [lindex $times end]]
    puts [format "duty_pct = %.4f" [expr {100.0 * $duty}]]
}

if {[catch {main $argv} message]} {
    puts stderr "post_duty: $message"
    exit 1
}
