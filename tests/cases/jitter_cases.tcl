#!/usr/bin/env tclsh
# Writes the jitter_* cases for tests/test_jitter.tcl (generated files, committed with this script)
#   tclsh tests/cases/jitter_cases.tcl

set here [file dirname [file normalize [info script]]]

# spectrum shapes: white threshold, sink rising as f^2, cross term falling as f
set white 1e-14
set rising 1e-30
set falling [expr {-sqrt($white * $rising)}]

# Fine steps below 12.4 MHz resolve the weights up to ten times 1/(1000 ns), and 2.5 MHz steps
# resolve them for a 7.5 ns period over the whole band. 10 MHz is left off the grid because a
# 1000 ns period switches to the averaged weights there.
proc grid {} {
    set frequencies {}
    for {set step 0} {$step <= 307} {incr step} {
        lappend frequencies [expr {1e5 + 4e4 * $step}]
    }
    for {set step 0} {$step <= 395} {incr step} {
        lappend frequencies [expr {12.5e6 + 2.5e6 * $step}]
    }
    return $frequencies
}

proc writeSpectra {name header frequencies rows} {
    global here
    set channel [open [file join $here $name] w]
    puts $channel "# jitter case $name, written by jitter_cases.tcl"
    puts $channel $header
    foreach frequency $frequencies row $rows {
        puts $channel [format " %.10e%s" $frequency $row]
    }
    close $channel
}

proc spectra {name threshold sink cross {frequencies {}}} {
    global here white rising falling
    if {$frequencies eq ""} {
        set frequencies [grid]
    }
    set rows {}
    foreach frequency $frequencies {
        set t [expr $threshold]
        set s [expr $sink]
        set both [expr {$t + $s + [expr $cross]}]
        lappend rows [format "  %.10e  %.10e  %.10e" $t $s $both]
    }
    writeSpectra $name " frequency  threshold  sink  both" $frequencies $rows
}

# parts alone and together
spectra jitter_threshold.txt {$white} 0.0 0.0
spectra jitter_sink.txt 0.0 {$rising * $frequency ** 2} 0.0
spectra jitter_both.txt {$white} {$rising * $frequency ** 2} {$falling * $frequency}

# Spectra of two run folders, whose logs tests/test_jitter.tcl writes. A 1 ms period puts every
# frequency above ten times 1/T, where the threshold weight is 3/8 everywhere, so three samples
# give the exact integral.
set coarse {1e5 1e6 1e9}
file mkdir [file join $here jitter_run]
spectra [file join jitter_run noise.txt] {$white} 0.0 0.0 $coarse
file mkdir [file join $here jitter_no_period]
spectra [file join jitter_no_period noise.txt] {$white} 0.0 0.0 $coarse

# faults
set channel [open [file join $here jitter_no_sink.txt] w]
puts $channel "# jitter case jitter_no_sink.txt, written by jitter_cases.tcl"
puts $channel " frequency  threshold  both"
foreach frequency $coarse {
    puts $channel [format " %.10e  %.10e  %.10e" $frequency $white $white]
}
close $channel

writeSpectra jitter_garbled.txt " frequency  threshold  sink  both" $coarse \
    [list "  1e-14  0.0  1e-14" "  1e-14  0.0  1.0e-1x" "  1e-14  0.0  1e-14"]
writeSpectra jitter_short_band.txt " frequency  threshold  sink  both" {1e5 1e6 1e8} \
    [lrepeat 3 "  1e-14  0.0  1e-14"]
writeSpectra jitter_negative.txt " frequency  threshold  sink  both" $coarse \
    [list "  1e-14  0.0  1e-14" "  1e-14  -2e-15  1e-14" "  1e-14  0.0  1e-14"]
