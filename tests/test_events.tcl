# Tests of the power-up, bias-loss and enable-return measurements

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

# garbled copy of a case, with one field replaced
proc garble {file} {
    global cases
    set path [makeFile {} garbled_$file]
    set channel [open [file join $cases $file]]
    set lines [split [read $channel] \n]
    close $channel
    set fields [regexp -all -inline {\S+} [lindex $lines 50]]
    set channel [open $path w]
    puts $channel [join [lreplace $lines 50 50 " [join [lreplace $fields 1 1 x1.8] { }]"] \n]
    close $channel
    return $path
}

test power-up-nominal "fifth CLK_RAW edge released, 40 % pulses, release at 8.3 us" -body {
    set result [figures post_power_up.tcl power_up_nominal.txt]
    list [dict get $result first_edge_index] [dict get $result clk_glitches] \
        [near [dict get $result min_pulse_frac] 0.4 0.001] \
        [near [dict get $result release_us] 8.3 0.002]
} -result {5 0 1 1}

test power-up-early "a runt on CLK after the second edge reads index 2 and one glitch" -body {
    set result [figures post_power_up.tcl power_up_early.txt]
    list [dict get $result first_edge_index] [dict get $result clk_glitches]
} -result {2 1}

test power-up-ramp "edges on a ramping supply count against the supply of the moment" -body {
    set result [figures post_power_up.tcl power_up_ramp.txt]
    list [dict get $result first_edge_index] [dict get $result clk_glitches] \
        [near [dict get $result release_us] 7.3 0.002]
} -result {5 0 1}

test power-up-missing "a missing or garbled waveform fails" -body {
    list [postError post_power_up.tcl [list [file join $cases no_such_file.txt] 1.8]] \
        [postError post_power_up.tcl [list [garble power_up_nominal.txt] 1.8]]
} -match glob -result "{post_power_up: wave: cannot read *no_such_file.txt} {post_power_up: wave: *garbled_power_up_nominal.txt line 51: 'x1.8' is not a number}"

test iref-loss-asleep "EN low after the bias is lost reaches sleep in 0.5 us" -body {
    set result [figures post_iref_loss.tcl iref_loss_asleep.txt]
    list [dict get $result asleep] [near [dict get $result shutdown_us] 0.5 0.002]
} -result {1 1}

test iref-loss-stuck "CLK parked high and RUN never falling read as not asleep" -body {
    set result [figures post_iref_loss.tcl iref_loss_stuck.txt]
    list [dict get $result asleep] [dict exists $result shutdown_us]
} -result {0 0}

test iref-loss-missing "a missing or garbled waveform fails" -body {
    list [postError post_iref_loss.tcl [list [file join $cases no_such_file.txt] 1.8]] \
        [postError post_iref_loss.tcl [list [garble iref_loss_asleep.txt] 1.8]]
} -match glob -result "{post_iref_loss: wave: cannot read *no_such_file.txt} {post_iref_loss: wave: *garbled_iref_loss_asleep.txt line 51: 'x1.8' is not a number}"

test en-return-clean "gate closed for two periods and reopened, no runt, running" -body {
    set result [figures post_en_return.tcl en_return_clean.txt]
    list [near [dict get $result min_pulse_frac] 0.5 0.001] [dict get $result clk_glitches] \
        [dict get $result run_runts] [dict get $result running]
} -result {1 0 0 1}

test en-return-runt-first "a 50 ns RUN low before a 2 us one is one runt, short CLK pulse 0.2" -body {
    set result [figures post_en_return.tcl en_return_runt_first.txt]
    list [dict get $result run_runts] [near [dict get $result min_pulse_frac] 0.2 0.001]
} -result {1 1}

test en-return-runt-last "a 50 ns RUN low after a 2 us one is one runt" -body {
    dict get [figures post_en_return.tcl en_return_runt_last.txt] run_runts
} -result 1

test en-return-missing "a missing or garbled waveform fails" -body {
    list [postError post_en_return.tcl [list [file join $cases no_such_file.txt] 1.8]] \
        [postError post_en_return.tcl [list [garble en_return_clean.txt] 1.8]]
} -match glob -result "{post_en_return: wave: cannot read *no_such_file.txt} {post_en_return: wave: *garbled_en_return_clean.txt line 51: 'x1.8' is not a number}"

test en-rewake-gap "return after edge 2: lone 100 ns pulse, gap, clock that stays 1.97 us on" -body {
    set result [figures post_en_rewake.tcl en_rewake_gap.txt]
    list [dict get $result return_edge] [near [dict get $result return_delay_ns] 30 0.05] \
        [near [dict get $result wake_us] 1.97 0.002] \
        [near [dict get $result first_period_ratio] 1.0 0.001] \
        [near [dict get $result min_pulse_frac] 0.2 0.001] [dict get $result stray_pulses] \
        [dict get $result clk_glitches]
} -result {2 1 1 1 1 1 0}

test en-rewake-shortest "the shortest pulse is found before and after the return alike" -body {
    list [near [dict get [figures post_en_rewake.tcl en_rewake_gap.txt] min_pulse_frac] 0.2 0.001] \
        [near [dict get [figures post_en_rewake.tcl en_rewake_gap_swapped.txt] min_pulse_frac] 0.2 0.001]
} -result {1 1}

test en-rewake-sleep "return after edge 3: clock back 3.97 us on with a 1.2 first period" -body {
    set result [figures post_en_rewake.tcl en_rewake_sleep.txt]
    list [dict get $result return_edge] [near [dict get $result wake_us] 3.97 0.002] \
        [near [dict get $result first_period_ratio] 1.2 0.001] \
        [near [dict get $result min_pulse_frac] 0.5 0.001] [dict get $result stray_pulses]
} -result {3 1 1 1 0}

test en-rewake-late "a return 200 ns after the edge is not the deck's case and fails" -body {
    postError post_en_rewake.tcl [list [file join $cases en_rewake_late.txt] 1.8]
} -result {post_en_rewake: EN returns 200.0 ns after CLK_RAW rising edge 2 after its fall, not 30 ns}

test en-rewake-stops "a clock that stops before the end of the run fails" -body {
    postError post_en_rewake.tcl [list [file join $cases en_rewake_stops.txt] 1.8]
} -result {post_en_rewake: CLK stops 5.000 us before the end of the run}

test en-rewake-short "a clock with too few steady periods at the end fails" -body {
    postError post_en_rewake.tcl [list [file join $cases en_rewake_short.txt] 1.8]
} -result {post_en_rewake: no clock that stays: the last 3 periods of the run range from 0.500 to 6.500 us}

test en-rewake-no-return "an EN that never returns fails" -body {
    postError post_en_rewake.tcl [list [file join $cases en_rewake_no_return.txt] 1.8]
} -result {post_en_rewake: EN does not return after its fall at 4.6e-06 s}

test en-rewake-missing "a missing or garbled waveform fails" -body {
    list [postError post_en_rewake.tcl [list [file join $cases no_such_file.txt] 1.8]] \
        [postError post_en_rewake.tcl [list [garble en_rewake_gap.txt] 1.8]]
} -match glob -result "{post_en_rewake: wave: cannot read *no_such_file.txt} {post_en_rewake: wave: *garbled_en_rewake_gap.txt line 51: 'x1.8' is not a number}"

test iref-return-clean "whole pulses, READY 0.3 periods after the last edge, fifth edge released" -body {
    set result [figures post_iref_return.tcl iref_return_clean.txt]
    list [near [dict get $result min_pulse_frac] 0.5 0.001] \
        [near [dict get $result ready_lag_periods] 0.3 0.001] \
        [dict get $result return_edge_index] [dict get $result clk_glitches]
} -result {1 1 5 0}

test iref-return-cut "a 50 ns last pulse, READY 3.3 periods late, fourth edge released" -body {
    set result [figures post_iref_return.tcl iref_return_cut.txt]
    list [near [dict get $result min_pulse_frac] 0.1 0.001] \
        [near [dict get $result ready_lag_periods] 3.3 0.001] \
        [dict get $result return_edge_index]
} -result {1 1 4}

test iref-return-late "a short pulse after the return and READY falling before the last edge" -body {
    set result [figures post_iref_return.tcl iref_return_late.txt]
    list [near [dict get $result min_pulse_frac] 0.15 0.001] \
        [near [dict get $result ready_lag_periods] 0.4 0.001] \
        [dict get $result return_edge_index]
} -result {1 1 5}

test iref-return-spike "the spike as the pin switch closes does not set the reference level" -body {
    set result [figures post_iref_return.tcl iref_return_spike.txt]
    list [near [dict get $result ready_lag_periods] 0.3 0.001] [dict get $result return_edge_index]
} -result {1 5}

test iref-return-lost "a reference that never returns fails" -body {
    catch {figures post_iref_return.tcl iref_return_lost.txt} message
    string match "*no loss of the reference followed by its return*" $message
} -result 1

test iref-return-missing "a missing or garbled waveform fails with the reader's message" -body {
    catch {figures post_iref_return.tcl no_such_file.txt} missing
    catch {exec tclsh [file join $root tools post_iref_return.tcl] [garble iref_return_clean.txt] 1.8} garbled
    list [string match "*post_iref_return: wave: cannot read*" $missing] \
        [string match "*post_iref_return: wave:*is not a number*" $garbled]
} -result {1 1}

cleanupTests
