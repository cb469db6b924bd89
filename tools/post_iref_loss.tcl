#!/usr/bin/env tclsh
# Reference lost while running, then EN low: the macro must still reach sleep
#   tclsh tools/post_iref_loss.tcl ?WAVEFILE VDD?   (default: $SIGNOFF_DIR/iref_loss.txt, $SIGNOFF_VDD)

source [file join [file dirname [info script]] events.tcl]

events::run post_iref_loss {
    set path [clock::wavefile $argv iref_loss.txt]
    set vdd [clock::supply $argv]
    set data [clock::load $path {time v(en) v(clk) v(ready) v(xdut.run)}]
    set times [dict get $data time]
    set middle [expr {0.5 * $vdd}]
    set end [lindex $times end]

    set enableFall [lindex [wave::crossings $times [dict get $data v(en)] $middle fall] 0]
    if {$enableFall eq ""} {
        error "EN never falls"
    }
    set runFall {}
    foreach edge [wave::crossings $times [dict get $data v(xdut.run)] $middle fall] {
        if {$edge > $enableFall} {
            set runFall $edge
            break
        }
    }

    # asleep at the end: RUN, CLK and READY all low
    set asleep 1
    foreach column {v(xdut.run) v(clk) v(ready)} {
        if {[events::levelAt $times [dict get $data $column] $end] > 0.1 * $vdd} {
            set asleep 0
        }
    }
    if {$runFall eq ""} {
        set asleep 0
    }

    puts [format "asleep = %d" $asleep]
    if {$runFall ne ""} {
        puts [format "shutdown_us = %.4f" [expr {1e6 * ($runFall - $enableFall)}]]
    }
    puts [format "clk_glitches = %d" [events::glitches $times [dict get $data v(clk)] $vdd]]
}
