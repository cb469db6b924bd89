#!/usr/bin/env tclsh
# Settled CLK_RAW frequency of the core-level clock deck
#   tclsh tools/post_core_clock.tcl ?WAVEFILE VDD?   (default: $SIGNOFF_DIR/core_clock.txt, $SIGNOFF_VDD)

source [file join [file dirname [file normalize [info script]]] trim_bench.tcl]

if {[catch {
    set path [clock::wavefile $argv core_clock.txt]
    set vdd [clock::supply $argv]
    puts [format "freq_mhz = %.4f" [trim_bench::frequency $path v(clk_raw) $vdd]]
} message]} {
    puts stderr "post_core_clock: $message"
    exit 1
}
