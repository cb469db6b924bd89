# Tests of the trim drift bench (tools/trim_drift.tcl)

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $cases fake_run.tcl]
source [file join $root tools trim_drift.tcl]

# worst distance from 2.00 MHz

test worst-order "2.5 % below is the worst of three, in either order" -body {
    list [format %.3f [trim_drift::worst_pct {2.01 1.95 2.03}]] \
        [format %.3f [trim_drift::worst_pct {2.03 1.95 2.01}]]
} -result {2.500 2.500}

test worst-above "2.04 MHz above is worse than 1.97 MHz below, in either order" -body {
    list [format %.3f [trim_drift::worst_pct {1.97 2.04}]] [format %.3f [trim_drift::worst_pct {2.04 1.97}]]
} -result {2.000 2.000}

test worst-below "1.955 MHz below is worse than 2.04 MHz above, in either order" -body {
    list [format %.3f [trim_drift::worst_pct {1.955 2.04}]] [format %.3f [trim_drift::worst_pct {2.04 1.955}]]
} -result {2.250 2.250}

test worst-empty "no frequency fails" -body {
    trim_drift::worst_pct {}
} -returnCodes error -result "no frequency to judge"

test worst-garbled "a garbled frequency fails" -body {
    trim_drift::worst_pct {2.0 2.O1}
} -returnCodes error -result "frequency '2.O1' is not a positive frequency in MHz"

# whole bench on fake runs at a slow header: code 8 and code 7 at 2.0 MHz tie, code 9 at 2.6 MHz

proc driftRun {mode waves {skip {}}} {
    global env cases
    set folder [fakeRun $mode $waves $skip]
    set env(SIGNOFF_HEADER) [file join $cases core_level_header_slow.spice]
    return $folder
}

proc lines {path pattern} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -all -inline -line $pattern $text
}

test bench-cold "the tie keeps code 7, and its 1.6 MHz at -40 C is the worst point" -setup {
    set folder [driftRun copy {*ua_9.txt trim_span_nominal_15.txt *m40c* trim_span_nominal_0.txt
        * trim_span_nominal_8.txt}]
} -body {
    list [benchOutput trim_drift.tcl] \
        [lines [file join $folder header_trim_untrimmed.spice] {^\.(?:temp|param vdd).*$}] \
        [lines [file join $folder header_drift_m40.spice] {^\.(?:temp|param vdd).*$}] \
        [lines [file join $folder header_drift_27.spice] {^\.(?:temp|param vdd).*$}] \
        [lines [file join $folder drift_27.sp] {^alterparam (?:vdd|trim_code).*$}]
} -cleanup {
    restoreRun
} -result [list [join {
    "point 27 C 1.80 V 10 uA: 2.0000 MHz"
    "point -40 C 1.80 V 10 uA: 1.6000 MHz"
    "point 125 C 1.80 V 10 uA: 2.0000 MHz"
    "point 27 C 1.62 V 10 uA: 2.0000 MHz"
    "point 27 C 1.98 V 10 uA: 2.0000 MHz"
    "worst_pct = 20.000"
    "code = 7"
    "error_pct = 0.000"} \n] {{.temp 27} {.param vdd=1.8}} {{.temp -40} {.param vdd=1.8}} \
    {{.temp 27} {.param vdd=1.62}} \
    {{alterparam trim_code=7} {alterparam vdd=1.62} {alterparam trim_code=7} {alterparam vdd=1.98}}]

test bench-supply "2.6 MHz at 1.98 V is worse than 1.6 MHz at -40 C" -setup {
    driftRun copy {*ua_9.txt trim_span_nominal_15.txt *1p98v* trim_span_nominal_15.txt
        *m40c* trim_span_nominal_0.txt * trim_span_nominal_8.txt}
} -body {
    regexp -inline -line {^worst_pct = .*$} [benchOutput trim_drift.tcl]
} -cleanup {
    restoreRun
} -result {{worst_pct = 30.000}}

test bench-cold-fast "2.6 MHz at -40 C is worse than 1.6 MHz at 1.98 V" -setup {
    driftRun copy {*ua_9.txt trim_span_nominal_15.txt *1p98v* trim_span_nominal_0.txt
        *m40c* trim_span_nominal_15.txt * trim_span_nominal_8.txt}
} -body {
    regexp -inline -line {^worst_pct = .*$} [benchOutput trim_drift.tcl]
} -cleanup {
    restoreRun
} -result {{worst_pct = 30.000}}

test bench-missing-point "a drift point that ngspice did not write fails" -setup {
    driftRun skip {*ua_9.txt trim_span_nominal_15.txt * trim_span_nominal_8.txt} f_125c_1p8v_10ua_7.txt
} -body {
    benchOutput trim_drift.tcl
} -cleanup {
    restoreRun
} -match glob -result "failed: trim_drift: wave: cannot read *f_125c_1p8v_10ua_7.txt"

test bench-garbled "a garbled waveform fails" -setup {
    driftRun garble {* trim_span_nominal_8.txt}
} -body {
    benchOutput trim_drift.tcl
} -cleanup {
    restoreRun
} -match glob -result "failed: trim_drift: wave: *f_27c_1p8v_10ua_8.txt line 41: '*x' is not a number"

test bench-environment "the bench fails outside signoff, naming the missing variable" -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set output [benchOutput trim_drift.tcl]
    array set env $saved
    set output
} -result "failed: trim_drift: SIGNOFF_DIR is not set"

cleanupTests
