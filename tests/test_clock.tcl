# Tests of the clock measurements (tools/post_top.tcl, tools/post_duty.tcl)

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

test top-nominal "2 MHz clock released 2 us after EN" -body {
    set result [figures post_top.tcl clock_nominal.txt]
    list [near [dict get $result freq_mhz] 2.0 0.001] \
        [near [dict get $result wake_us] 2.0 0.001] \
        [near [dict get $result first_period_ratio] 1.0 0.001] \
        [near [dict get $result min_pulse_frac] 0.4 0.001] \
        [near [dict get $result iactive_ua] 108.0 0.05] \
        [dict get $result released_edges]
} -result {1 1 1 1 1 16}

test top-first-period "a first period 10 % long reads 1.10" -body {
    near [dict get [figures post_top.tcl clock_stretched_first.txt] first_period_ratio] 1.1 0.001
} -result 1

test top-short-high-first "shortest pulse found when the short high pulse comes first" -body {
    near [dict get [figures post_top.tcl clock_short_high_first.txt] min_pulse_frac] 0.2 0.001
} -result 1

test top-short-low-first "shortest pulse found when the short low pulse comes first" -body {
    near [dict get [figures post_top.tcl clock_short_low_first.txt] min_pulse_frac] 0.2 0.001
} -result 1

test top-runt "a runt before the release is neither an edge nor the release" -body {
    set result [figures post_top.tcl clock_runt.txt]
    list [near [dict get $result wake_us] 2.0 0.001] [dict get $result released_edges]
} -result {1 16}

test top-supply "edges are found at the supply given, not a fixed level" -body {
    # At a 3.0 V supply the 1.8 V clock never reaches 90 %, so no edge is found
    postError post_top.tcl [list [file join $cases clock_nominal.txt] 3.0]
} -match glob -result "post_top: top: fewer than two CLK rising edges after EN"

test top-short-run "a run that ends inside the counting window fails" -body {
    postError post_top.tcl [list [file join $cases clock_short_run.txt] 1.8]
} -match glob -result "post_top: top: the run ends * s, before the counting window closes"

test duty-nominal "40 % duty reads 40, not 60" -body {
    near [dict get [figures post_duty.tcl clock_nominal.txt] duty_pct] 40.0 0.01
} -result 1

test missing-file-top "a missing waveform fails the clock measurement" -body {
    postError post_top.tcl [list [file join $cases no_such_file.txt] 1.8]
} -match glob -result "post_top: wave: cannot read *no_such_file.txt"

test missing-file-duty "a missing waveform fails the duty measurement" -body {
    postError post_duty.tcl [list [file join $cases no_such_file.txt] 1.8]
} -match glob -result "post_duty: wave: cannot read *no_such_file.txt"

test garbled-file "a garbled waveform fails" -setup {
    set garbled [file join [temporaryDirectory] clock_garbled.txt]
    set channel [open [file join $cases clock_nominal.txt]]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $garbled w]
    puts $channel [join [lreplace $lines 40 40 " 1.0e-6 0.0 abc 1.0e-4"] \n]
    close $channel
} -body {
    list [postError post_top.tcl [list $garbled 1.8]] [postError post_duty.tcl [list $garbled 1.8]]
} -cleanup {
    file delete $garbled
} -match glob -result "{post_top: wave: *clock_garbled.txt line *: 'abc' is not a number} {post_duty: wave: *clock_garbled.txt line *: 'abc' is not a number}"

test missing-column "a waveform without the current fails" -setup {
    set partial [file join [temporaryDirectory] clock_partial.txt]
    set channel [open $partial w]
    puts $channel " time v(en) v(clk)"
    puts $channel " 0 0 0"
    puts $channel " 1e-6 1.8 0"
    close $channel
} -body {
    postError post_top.tcl [list $partial 1.8]
} -cleanup {
    file delete $partial
} -match glob -result "post_top: clock: *clock_partial.txt has no column itotal *"

cleanupTests
