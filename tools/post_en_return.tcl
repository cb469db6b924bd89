#!/usr/bin/env tclsh
# EN low for a short while during a run: whole CLK pulses, no runt on RUN, running at the end
#   tclsh tools/post_en_return.tcl ?WAVEFILE VDD?   (default: $SIGNOFF_DIR/en_return.txt, $SIGNOFF_VDD)

source [file join [file dirname [info script]] events.tcl]

# A full-swing RUN low pulse shorter than this counts as a runt: the bias gates cannot have
# discharged, so the restart would begin from a disturbed core.
set runtWidth 100e-9

events::run post_en_return {
    set path [clock::wavefile $argv en_return.txt]
    set vdd [clock::supply $argv]
    set data [clock::load $path {time v(en) v(clk) v(xdut.run)}]
    set times [dict get $data time]
    set end [lindex $times end]
    set middle [expr {0.5 * $vdd}]

    set enableFall [lindex [wave::crossings $times [dict get $data v(en)] $middle fall] 0]
    if {$enableFall eq ""} {
        error "EN never falls"
    }

    # settled period before EN falls
    lassign [clock::edges $times [dict get $data v(clk)] $vdd] rises falls
    set before [events::between $rises 0 $enableFall]
    if {[llength $before] < 4} {
        error "fewer than four released CLK edges before EN falls"
    }
    set period [clock::period $before [lindex $before 1] $enableFall]
    set widths [clock::pulses $rises $falls]
    set shortest [tcl::mathfunc::min {*}$widths]

    # RUN runts
    set run [dict get $data v(xdut.run)]
    lassign [clock::edges $times $run $vdd] runRises runFalls
    set runts [events::glitches $times $run $vdd]
    foreach width [events::lowPulses $runRises $runFalls] {
        if {$width < $runtWidth} {
            incr runts
        }
    }

    set running [expr {[llength [events::between $rises [expr {$end - 3.0 * $period}] $end]] >= 2}]

    puts [format "min_pulse_frac = %.4f" [expr {$shortest / $period}]]
    puts [format "clk_glitches = %d" [events::glitches $times [dict get $data v(clk)] $vdd]]
    puts [format "run_runts = %d" $runts]
    puts [format "running = %d" $running]
}
