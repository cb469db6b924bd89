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
    catch {figures post_top.tcl clock_nominal.txt 3.0}
} -result 1

test top-short-run "a run that ends inside the counting window fails" -body {
    catch {figures post_top.tcl clock_short_run.txt} message
} -result 1

test duty-nominal "40 % duty reads 40, not 60" -body {
    near [dict get [figures post_duty.tcl clock_nominal.txt] duty_pct] 40.0 0.01
} -result 1

test missing-file "a missing waveform fails" -body {
    list [catch {figures post_top.tcl no_such_file.txt}] [catch {figures post_duty.tcl no_such_file.txt}]
} -result {1 1}

test garbled-file "a garbled waveform fails" -setup {
    set garbled [file join [temporaryDirectory] clock_garbled.txt]
    set channel [open [file join $cases clock_nominal.txt]]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $garbled w]
    puts $channel [join [lreplace $lines 40 40 " 1.0e-6 0.0 abc 1.0e-4"] \n]
    close $channel
} -body {
    list [catch {exec tclsh [file join $root tools post_top.tcl] $garbled 1.8}] \
        [catch {exec tclsh [file join $root tools post_duty.tcl] $garbled 1.8}]
} -cleanup {
    file delete $garbled
} -result {1 1}

test missing-column "a waveform without the current fails" -setup {
    set partial [file join [temporaryDirectory] clock_partial.txt]
    set channel [open $partial w]
    puts $channel " time v(en) v(clk)"
    puts $channel " 0 0 0"
    puts $channel " 1e-6 1.8 0"
    close $channel
} -body {
    catch {exec tclsh [file join $root tools post_top.tcl] $partial 1.8}
} -cleanup {
    file delete $partial
} -result 1

cleanupTests
