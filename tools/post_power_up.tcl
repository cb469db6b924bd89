#!/usr/bin/env tclsh
# Supply ramp with EN high: which CLK_RAW edge is released first, glitches and pulses
#   tclsh tools/post_power_up.tcl ?WAVEFILE VDD?   (default: $SIGNOFF_DIR/power_up.txt, $SIGNOFF_VDD)

source [file join [file dirname [info script]] events.tcl]

events::run post_power_up {
    set path [clock::wavefile $argv power_up.txt]
    set vdd [clock::supply $argv]
    set data [clock::load $path {time v(vdd) v(clk) v(xdut.clk_raw) v(xdut.run)}]
    set times [dict get $data time]

    # Levels are taken against the supply of the moment, because the clock starts while VDD is
    # still ramping. Below half the final supply the logic is held by the power-on reset.
    set floor [expr {0.5 * $vdd}]
    foreach column {v(clk) v(xdut.clk_raw) v(xdut.run)} {
        set scaled {}
        foreach value [dict get $data $column] supply [dict get $data v(vdd)] {
            lappend scaled [expr {$value / max($supply, $floor)}]
        }
        dict set data $column $scaled
    }
    set vdd 1.0
    set clk [dict get $data v(clk)]
    set middle 0.5

    # first CLK activity, at any height
    set first [lindex [wave::crossings $times $clk $middle rise] 0]
    if {$first eq ""} {
        error "CLK never rises"
    }
    set runRises [wave::crossings $times [dict get $data v(xdut.run)] $middle rise]
    set start {}
    foreach edge $runRises {
        if {$edge < $first} {
            set start $edge
        }
    }
    if {$start eq ""} {
        error "RUN does not rise before the first CLK edge"
    }

    # CLK_RAW edges from RUN up to and including the one that is released
    lassign [clock::edges $times [dict get $data v(xdut.clk_raw)] $vdd] rawRises
    set index [llength [events::between $rawRises $start [expr {$first + 1e-9}]]]

    # released pulses against the settled period
    lassign [clock::edges $times $clk $vdd] rises falls
    if {[llength $rises] < 6} {
        error "fewer than six released CLK edges"
    }
    set period [clock::period [lrange $rises end-4 end] [lindex $rises end-4] [lindex $rises end]]
    set widths [clock::pulses $rises $falls]
    set shortest [tcl::mathfunc::min {*}$widths]

    puts [format "first_edge_index = %d" $index]
    puts [format "clk_glitches = %d" [events::glitches $times $clk $vdd]]
    puts [format "min_pulse_frac = %.4f" [expr {$shortest / $period}]]
    puts [format "release_us = %.4f" [expr {1e6 * [lindex $rises 0]}]]
}
