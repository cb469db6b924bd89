# Tests of the trim span measurement (tools/post_trim_span.tcl)

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc spanFigures {prefix {vdd 1.8}} {
    global cases
    postFigures post_trim_span.tcl [list [file join $cases $prefix] $vdd]
}

test span-nominal "1.6, 2.0 and 2.6 MHz read -20 % and +30 %, start-up periods left out" -body {
    set result [spanFigures trim_span_nominal]
    list [near [dict get $result f0_mhz] 1.6 0.0005] \
        [near [dict get $result f8_mhz] 2.0 0.0005] \
        [near [dict get $result f15_mhz] 2.6 0.0005] \
        [near [dict get $result down_pct] -20.0 0.02] \
        [near [dict get $result up_pct] 30.0 0.02]
} -result {1 1 1 1 1}

test span-inverted "a law that falls with the code reads +30 % down and -20 % up" -body {
    set result [spanFigures trim_span_inverted]
    list [near [dict get $result down_pct] 30.0 0.02] [near [dict get $result up_pct] -20.0 0.02]
} -result {1 1}

test span-runt "a runt to 60 % of the supply is no edge" -body {
    near [dict get [spanFigures trim_span_runt] f8_mhz] 2.0 0.0005
} -result 1

test span-short "a code with fewer than three settled periods fails" -body {
    spanFigures trim_span_short
} -returnCodes error -match glob -result "*post_trim_span: trim_span_short_15.txt has 5 full-swing rising edges, fewer than 6*"

test span-missing "a missing code fails" -body {
    spanFigures trim_span_missing
} -returnCodes error -match glob -result "*post_trim_span: no waveform for code 15*"

test span-supply "at a 3.0 V supply the 1.8 V clock has no full-swing edge" -body {
    spanFigures trim_span_nominal 3.0
} -returnCodes error -match glob -result "*post_trim_span: trim_span_nominal_0.txt has 0 full-swing rising edges*"

test span-garbled "a garbled number fails" -setup {
    set folder [file join [temporaryDirectory] trim_span_garbled]
    file mkdir $folder
    foreach code {0 8 15} {
        file copy -force [file join $cases trim_span_nominal_$code.txt] [file join $folder garbled_$code.txt]
    }
    set channel [open [file join $folder garbled_8.txt]]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open [file join $folder garbled_8.txt] w]
    puts $channel [join [lreplace $lines 40 40 " 3.9e-07 abc"] \n]
    close $channel
} -body {
    postFigures post_trim_span.tcl [list [file join $folder garbled] 1.8]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result "*post_trim_span: wave:*'abc' is not a number*"

cleanupTests
