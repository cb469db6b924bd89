#!/usr/bin/env tclsh
# Reference lost while running and restored with EN high: whole pulses, READY and the release
#   tclsh tools/post_iref_return.tcl ?WAVEFILE VDD?   (default: $SIGNOFF_DIR/iref_return.txt, $SIGNOFF_VDD)

source [file join [file dirname [info script]] events.tcl]

events::run post_iref_return {
    set path [clock::wavefile $argv iref_return.txt]
    set vdd [clock::supply $argv]
    set data [clock::load $path {time i(vref) v(clk) v(ready) v(xdut.clk_raw)}]
    set times [dict get $data time]

    # loss and return of the reference, at half its value at the end of the run
    # The pin carries no current until RUN closes its switch, and then a spike that charges the
    # reference diode, so the level is taken once the reference is back.
    set reference {}
    foreach value [dict get $data i(vref)] {
        lappend reference [expr {abs($value)}]
    }
    set half [expr {0.5 * [lindex $reference end]}]
    if {$half < 1e-7} {
        error "no loss of the reference followed by its return (below 0.2 uA at the end)"
    }
    set loss [lindex [wave::crossings $times $reference $half fall] 0]
    set return {}
    if {$loss ne ""} {
        set return [lindex [events::between [wave::crossings $times $reference $half rise] $loss [lindex $times end]] 0]
    }
    if {$loss eq "" || $return eq ""} {
        error "no loss of the reference followed by its return"
    }

    # settled period before the loss
    lassign [clock::edges $times [dict get $data v(clk)] $vdd] rises falls
    set before [events::between $rises 0 $loss]
    if {[llength $before] < 4} {
        error "fewer than four released CLK edges before the loss"
    }
    set period [clock::period $before [lindex $before 1] $loss]

    # shortest pulse of the whole run, high or low
    set widths [clock::pulses $rises $falls]
    set shortest [tcl::mathfunc::min {*}$widths]

    # READY against the last CLK edge before the return
    set lastEdge [tcl::mathfunc::max {*}[events::between [concat $rises $falls] 0 $return]]
    set middle [expr {0.5 * $vdd}]
    set readyFall {}
    foreach edge [wave::crossings $times [dict get $data v(ready)] $middle fall] {
        if {$edge > [lindex $before 0] && $edge < $return} {
            set readyFall $edge
            break
        }
    }
    if {$readyFall eq ""} {
        set readyFall $return
    }

    # CLK_RAW rising edges after the return, up to the first released one
    set after [events::between $rises $return [lindex $times end]]
    if {[llength $after] == 0} {
        error "CLK does not return after the reference"
    }
    lassign [clock::edges $times [dict get $data v(xdut.clk_raw)] $vdd] rawRises
    set index [llength [events::between $rawRises $return [expr {[lindex $after 0] + 1e-9}]]]

    puts [format "min_pulse_frac = %.4f" [expr {$shortest / $period}]]
    puts [format "ready_lag_periods = %.4f" [expr {abs($readyFall - $lastEdge) / $period}]]
    puts [format "return_edge_index = %d" $index]
    puts [format "clk_glitches = %d" [events::glitches $times [dict get $data v(clk)] $vdd]]
}
