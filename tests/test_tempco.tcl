# Tests of the tempco bench and the core-level runs it shares (tools/tempco_bench.tcl, tools/core_level.tcl)

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $cases fake_run.tcl]
source [file join $root tools tempco_bench.tcl]

# points from {temp vdd iref MHz ...}
proc sweep {values} {
    set result {}
    foreach {temp vdd iref frequency} $values {
        dict set result [list $temp $vdd $iref] $frequency
    }
    return $result
}

proc rounded {figures} {
    dict map {name value} $figures {format %.4f $value}
}

# figures

test figures-known "cold fast, hot slow, frequency rising with supply and falling with IREF" -body {
    rounded [tempco::figures [sweep {
        -40 1.8 10 2.02  0 1.8 10 2.01  27 1.8 10 2.0  85 1.8 10 1.99  125 1.8 10 1.98
        27 1.62 10 1.99  27 1.98 10 2.01  27 1.8 8 2.03  27 1.8 12 1.97}]]
} -result {drift_pct 2.0202 supply_pct 1.0000 iref_pct 3.0000 drift_middle_pct 0.0000 f27_mhz 2.0000}

test figures-reversed "the same values the other way round turn every sign" -body {
    rounded [tempco::figures [sweep {
        -40 1.8 10 1.98  0 1.8 10 1.99  27 1.8 10 2.0  85 1.8 10 2.01  125 1.8 10 2.02
        27 1.62 10 2.01  27 1.98 10 1.99  27 1.8 8 1.97  27 1.8 12 2.03}]]
} -result {drift_pct -1.9802 supply_pct -1.0000 iref_pct -3.0000 drift_middle_pct 0.0000 f27_mhz 2.0000}

test figures-nominal "the figures are over f(27 C), not f(-40 C)" -body {
    rounded [tempco::figures [sweep {
        -40 1.8 10 1.6  125 1.8 10 1.5  27 1.8 10 2.0
        27 1.62 10 1.9  27 1.98 10 1.94  27 1.8 8 2.0  27 1.8 12 2.0}]]
} -result {drift_pct 6.6667 supply_pct 2.0000 iref_pct 0.0000 drift_middle_pct -14.0000 f27_mhz 2.0000}

test middle-asymmetric "a band from +0.4 % at 1.98 V to -1.9 % at 125 C is centred at -0.75 %" -body {
    format %.4f [dict get [tempco::figures [sweep {
        -40 1.8 10 1.994  125 1.8 10 1.962  27 1.8 10 2.0
        27 1.62 10 2.002  27 1.98 10 2.008  27 1.8 8 2.0  27 1.8 12 2.0}]] drift_middle_pct]
} -result -0.7500

test middle-other-way "the band from +0.4 % at -40 C to -1.9 % at 1.62 V gives the same middle" -body {
    format %.4f [dict get [tempco::figures [sweep {
        -40 1.8 10 2.008  125 1.8 10 1.994  27 1.8 10 2.0
        27 1.62 10 1.962  27 1.98 10 2.002  27 1.8 8 2.0  27 1.8 12 2.0}]] drift_middle_pct]
} -result -0.7500

test figures-missing "a sweep without 125 C fails" -body {
    tempco::figures [sweep {
        -40 1.8 10 2.02  27 1.8 10 2.0
        27 1.62 10 1.99  27 1.98 10 2.01  27 1.8 8 2.03  27 1.8 12 1.97}]
} -returnCodes error -result "no point at 125 C, 1.8 V, 10 uA"

test figures-garbled "a garbled frequency fails" -body {
    tempco::figures [sweep {
        -40 1.8 10 2.02  125 1.8 10 1.98  27 1.8 10 2.0
        27 1.62 10 1.99x  27 1.98 10 2.01  27 1.8 8 2.03  27 1.8 12 1.97}]
} -returnCodes error -result "the frequency '1.99x' at 27 C, 1.62 V, 10 uA is not a positive number"

# corner header

test header-moved "the header is moved to 125 C and 1.62 V and keeps its other lines" -body {
    set channel [open [file join $cases core_level_header.spice]]
    set text [read $channel]
    close $channel
    lrange [split [core_level::header $text 125 1.62] \n] 0 5
} -result {{* tt} {.param corner_factor=1} {.include /pdk/models.spice} {.option seed=1 reltol=1e-4} {.temp 125} {.param vdd=1.62}}

test header-no-temp "a header without .temp fails" -body {
    set channel [open [file join $cases core_level_header_no_temp.spice]]
    set text [read $channel]
    close $channel
    core_level::header $text 125 1.8
} -returnCodes error -result "the corner header sets .temp 0 times and vdd 1 times, expected once each"

test header-two-supplies "a header that sets vdd twice fails" -body {
    set channel [open [file join $cases core_level_header_two_supplies.spice]]
    set text [read $channel]
    close $channel
    core_level::header $text 125 1.8
} -returnCodes error -result "the corner header sets .temp 1 times and vdd 2 times, expected once each"

test header-garbled "a garbled temperature fails" -body {
    core_level::header ".temp 27\n.param vdd=1.8" 12O 1.8
} -returnCodes error -result "'12O' is not a number for the header's temp"

# deck

test deck-points "every point sets the code, supply and reference before its run" -setup {
    set saved [array get env SIGNOFF_NETLIST]
    set env(SIGNOFF_NETLIST) /run/cells.spice
} -body {
    set text [core_level::deck [join {
        "* title" ".include ../spice/soko_core.spice" ".include include/core_level.sp"
        ".control" "tran 1n 1u" ".endc" ".end"} \n] /run/header.spice \
        {a {trim_code 8 vdd 1.62 iref_ua 10} b {iref_ua 8 vdd 1.8 trim_code 9}} 5u /run/kit.spice]
    lrange [split $text \n] 5 end
} -cleanup {
    unset env(SIGNOFF_NETLIST)
    array set env $saved
} -result [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
    "alterparam trim_code=8" "alterparam vdd=1.62" "alterparam iref_ua=10" reset "save v(clk_raw)" \
    "tran 0.5n 5u 0 2n" "wrdata a.txt v(clk_raw)" \
    "alterparam trim_code=9" "alterparam vdd=1.8" "alterparam iref_ua=8" reset "save v(clk_raw)" \
    "tran 0.5n 5u 0 2n" "wrdata b.txt v(clk_raw)" .endc .end]

test deck-incomplete-point "a point without its reference current fails" -setup {
    set saved [array get env SIGNOFF_NETLIST]
    set env(SIGNOFF_NETLIST) /run/cells.spice
} -body {
    core_level::deck "* title\n.include include/core_level.sp\n.control\n.endc\n.end" /run/header.spice \
        {a {trim_code 8 vdd 1.8}} 5u /run/kit.spice
} -cleanup {
    unset env(SIGNOFF_NETLIST)
    array set env $saved
} -returnCodes error -result "point a has no iref_ua"

test point-line "a point's line for the datasheet" -body {
    list [core_level::point_line -40 1.8 10 1.90471] [core_level::point_line 27 1.62 8 2.0]
} -result {{point -40 C 1.80 V 10 uA: 1.9047 MHz} {point 27 C 1.62 V 8 uA: 2.0000 MHz}}

# whole bench on fake runs: 2.6 MHz at -40 C, 1.6 MHz at 125 C, 2.0 MHz elsewhere

set sweepWaves {*m40c* trim_span_nominal_15.txt *125c* trim_span_nominal_0.txt * trim_span_nominal_8.txt}

test bench-known "the bench reads each point's own waveform, one deck a temperature" -setup {
    set folder [fakeRun copy $sweepWaves]
} -body {
    set output [benchOutput tempco_bench.tcl]
    list $output [lsort [glob -tails -directory $folder *.sp]] \
        [llength [regexp -all -inline -line {^tran } [exec cat [file join $folder tempco_27.sp]]]] \
        [regexp -all -inline -line {^\.temp.*$} [exec cat [file join $folder header_tempco_m40.spice]]]
} -cleanup {
    restoreRun
} -result [list [join {
    "point -40 C 1.80 V 10 uA: 2.6000 MHz"
    "point 0 C 1.80 V 10 uA: 2.0000 MHz"
    "point 27 C 1.80 V 10 uA: 2.0000 MHz"
    "point 27 C 1.62 V 10 uA: 2.0000 MHz"
    "point 27 C 1.98 V 10 uA: 2.0000 MHz"
    "point 27 C 1.80 V 8 uA: 2.0000 MHz"
    "point 27 C 1.80 V 12 uA: 2.0000 MHz"
    "point 85 C 1.80 V 10 uA: 2.0000 MHz"
    "point 125 C 1.80 V 10 uA: 1.6000 MHz"
    "drift_pct = 62.500"
    "supply_pct = 0.000"
    "iref_pct = 0.000"
    "drift_middle_pct = 5.000"
    "f27_mhz = 2.0000"} \n] {tempco_0.sp tempco_125.sp tempco_27.sp tempco_85.sp tempco_m40.sp} 5 {{.temp -40}}]

test bench-swapped "slow at -40 C and fast at 125 C turn the drift negative" -setup {
    fakeRun copy {*m40c* trim_span_nominal_0.txt *125c* trim_span_nominal_15.txt * trim_span_nominal_8.txt}
} -body {
    regexp -inline -line {^drift_pct = .*$} [benchOutput tempco_bench.tcl]
} -cleanup {
    restoreRun
} -result {{drift_pct = -38.462}}

test bench-supply-iref "points at 1.98 V and 8 uA at 2.6 MHz read +30 % in both figures" -setup {
    fakeRun copy {*1p98v* trim_span_nominal_15.txt *_8ua* trim_span_nominal_15.txt * trim_span_nominal_8.txt}
} -body {
    regexp -all -inline -line {^(?:supply|iref)_pct = .*$} [benchOutput tempco_bench.tcl]
} -cleanup {
    restoreRun
} -result {{supply_pct = 30.000} {iref_pct = 30.000}}

test bench-missing-wave "a point that ngspice did not write fails" -setup {
    fakeRun skip $sweepWaves f_27c_1p62v_10ua_8.txt
} -body {
    benchOutput tempco_bench.tcl
} -cleanup {
    restoreRun
} -match glob -result "failed: tempco_bench: wave: cannot read *f_27c_1p62v_10ua_8.txt"

test bench-garbled-wave "a garbled waveform fails" -setup {
    fakeRun garble $sweepWaves
} -body {
    benchOutput tempco_bench.tcl
} -cleanup {
    restoreRun
} -match glob -result "failed: tempco_bench: wave: *f_m40c_1p8v_10ua_8.txt line 41: '*x' is not a number"

test bench-ngspice-fails "a failed ngspice run stops the bench" -setup {
    fakeRun fail $sweepWaves
} -body {
    benchOutput tempco_bench.tcl
} -cleanup {
    restoreRun
} -match glob -result "failed: tempco_bench: ngspice failed on tempco_m40.sp (see *tempco_m40.log)"

test bench-ngspice-error "an error in the ngspice log stops the bench" -setup {
    fakeRun error $sweepWaves
} -body {
    benchOutput tempco_bench.tcl
} -cleanup {
    restoreRun
} -match glob -result "failed: tempco_bench: ngspice reported Error: no such vector v(clk_raw) (see *tempco_m40.log)"

test bench-environment "the bench fails outside signoff, naming the missing variable" -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set output [benchOutput tempco_bench.tcl]
    array set env $saved
    set output
} -result "failed: tempco_bench: SIGNOFF_DIR is not set"

cleanupTests
