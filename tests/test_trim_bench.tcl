# Tests of the trim bench's clock measurement and its checks (tools/trim_bench.tcl)

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tools trim_bench.tcl]

proc caseFrequency {name {vdd 1.8}} {
    global cases
    trim_bench::frequency [file join $cases $name] v(xdut.clk_raw) $vdd
}

test frequency-nominal "2.0 MHz after two start-up periods 30 % long" -body {
    near [caseFrequency trim_span_nominal_8.txt] 2.0 0.0005
} -result 1

test frequency-ends "1.6 and 2.6 MHz" -body {
    list [near [caseFrequency trim_span_nominal_0.txt] 1.6 0.0005] \
        [near [caseFrequency trim_span_nominal_15.txt] 2.6 0.0005]
} -result {1 1}

test frequency-runt "a runt to 60 % of the supply is no edge" -body {
    near [caseFrequency trim_span_runt_8.txt] 2.0 0.0005
} -result 1

test frequency-short "fewer than three settled periods fail" -body {
    caseFrequency trim_span_short_15.txt
} -returnCodes error -result "trim_span_short_15.txt has 5 full-swing rising edges, fewer than 6"

test frequency-column "a waveform without the clock column fails" -body {
    global cases
    trim_bench::frequency [file join $cases trim_span_nominal_8.txt] v(clk_raw) 1.8
} -returnCodes error -match glob -result "clock: *trim_span_nominal_8.txt has no column v(clk_raw)*"

test bench-environment "the bench fails outside signoff, naming the missing variable" -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set status [catch {exec tclsh [file join $root tools trim_bench.tcl]} message]
    array set env $saved
    list $status $message
} -result {1 {trim_bench: SIGNOFF_DIR is not set}}

test deck-includes "the clock deck takes the moved header, signoff's netlist, and keeps its fixture" -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_NETLIST) /run/cells.spice
} -body {
    set text [core_level::deck [join {
        "* title"
        ".include $PDK_ROOT/cells.spice"
        ".include ../spice/soko_core.spice"
        ".include include/core_level.sp"
        "vrunset runset 0 0"
        ".control"
        "tran 1n 1u"
        ".endc"
        ".end"} \n] /run/header.spice {trim_13 {trim_code 13 vdd 1.8 iref_ua 10}} 4.5u /run/kit.spice]
    set lines [split $text \n]
    list [lrange $lines 0 4] [lsearch -all -inline $lines *soko_core.spice*] \
        [lsearch -inline $lines "tran *"] [lsearch -inline $lines "wrdata *"] \
        [lsearch -all -inline $lines "tran 1n 1u"] [lindex $lines end]
} -cleanup {
    unset env(SIGNOFF_NETLIST)
    array set env $saved
} -result [list [list "* title" ".include /run/header.spice" ".include /run/kit.spice" \
    ".include /run/cells.spice" ".include [file join $root benches include core_level.sp]"] {} \
    "tran 0.5n 4.5u 0 2n" "wrdata trim_13.txt v(clk_raw)" {} .end]

test deck-no-fixture "a clock deck without the core-level fixture fails" -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_NETLIST) /run/cells.spice
} -body {
    core_level::deck "* title\n.control\ntran 1n 1u\n.endc\n.end" /run/header.spice \
        {a {trim_code 8 vdd 1.8 iref_ua 10}} 5u /run/kit.spice
} -cleanup {
    unset env(SIGNOFF_NETLIST)
    array set env $saved
} -returnCodes error -result "the clock deck includes 0 fixtures, expected the core-level one"

test deck-no-control "a clock deck without a control section fails" -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_NETLIST) /run/cells.spice
} -body {
    core_level::deck "* title\n.include include/core_level.sp\n.end" /run/header.spice \
        {a {trim_code 8 vdd 1.8 iref_ua 10}} 5u /run/kit.spice
} -cleanup {
    unset env(SIGNOFF_NETLIST)
    array set env $saved
} -returnCodes error -result "the clock deck has no control section"

test post-core-clock "the core clock post script reads 2.0 MHz from a v(clk_raw) column" -setup {
    set path [file join [temporaryDirectory] core_clock.txt]
    set channel [open [file join $cases trim_span_nominal_8.txt]]
    set text [string map {v(xdut.clk_raw) v(clk_raw)} [read $channel]]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    near [dict get [postFigures post_core_clock.tcl [list $path 1.8]] freq_mhz] 2.0 0.0005
} -cleanup {
    file delete $path
} -result 1

test post-core-clock-column "the core clock post script fails on a waveform without v(clk_raw)" -body {
    postError post_core_clock.tcl [list [file join $cases trim_span_nominal_8.txt] 1.8]
} -match glob -result "post_core_clock: clock: *has no column v(clk_raw)*"

# production procedure, with the simulator replaced by a part of known frequencies and the law
# by 4 % a code

proc fakePart {frequencies {centring 1.0}} {
    global cases
    set ::part $frequencies
    set ::calls {}
    set ::trim_bench::law [file join $cases trim_law_geometric.txt]
    set ::trim_search::centring $centring
    proc ::trim_bench::simulate {folder codes tag slowest temp vdd} {
        lappend ::calls [list $tag $codes [format %.4f $slowest] $temp $vdd]
        set result {}
        foreach code $codes {
            if {![dict exists $::part $code]} {
                error "the part has no code $code"
            }
            dict set result $code [dict get $::part $code]
        }
        return $result
    }
}

proc runBench {} {
    global env
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) [temporaryDirectory]
    set env(SIGNOFF_TEMP) 27
    set env(SIGNOFF_VDD) 1.8
    set status [catch {trim_bench::main} message]
    unset env(SIGNOFF_DIR) env(SIGNOFF_TEMP) env(SIGNOFF_VDD)
    array set env $saved
    if {$status} {
        error $message
    }
    return $::calls
}

test procedure-neighbour "the law points at code 14 from 1.6 MHz, and the measured code 15 is kept" -setup {
    fakePart {8 1.6 13 1.93 14 1.97 15 2.01}
} -body {
    runBench
} -cleanup {
    source [file join $root tools trim_bench.tcl]
} -result {{untrimmed 8 1.4000 27 1.8} {trimmed {13 14 15} 1.7520 27 1.8}} -output [join {
    "code 8: 1.6000 MHz" "code 13: 1.9300 MHz" "code 14: 1.9700 MHz" "code 15: 2.0100 MHz"
    "aim_mhz = 2.0000" "f8_mhz = 1.6000" "law_code = 14" "f_mhz = 2.0100" "code = 15"
    "error_pct = 0.500" ""} \n]

test procedure-law-code "the law's own code is kept when it is the nearest, below the target" -setup {
    fakePart {8 1.6 13 1.90 14 1.99 15 2.03}
} -body {
    runBench
} -cleanup {
    source [file join $root tools trim_bench.tcl]
} -match glob -result * -output "*law_code = 14\nf_mhz = 1.9900\ncode = 14\nerror_pct = 0.500\n"

test procedure-code-8 "a part on target runs codes 7 and 9 beside the code 8 it has measured" -setup {
    fakePart {7 1.93 8 2.0 9 2.07}
} -body {
    runBench
} -cleanup {
    source [file join $root tools trim_bench.tcl]
} -result {{untrimmed 8 1.4000 27 1.8} {trimmed {7 9} 1.7308 27 1.8}} -match glob \
    -output "*code = 8\nerror_pct = 0.000\n"

test procedure-top "a slow part takes code 15 and its one neighbour" -setup {
    fakePart {8 1.45 14 1.82 15 1.89}
} -body {
    runBench
} -cleanup {
    source [file join $root tools trim_bench.tcl]
} -result {{untrimmed 8 1.4000 27 1.8} {trimmed {14 15} 1.6512 27 1.8}} -match glob \
    -output "*code = 15\nerror_pct = 5.500\n"

test procedure-centred-law "aimed 1 % high, the law takes 1.6233 MHz to code 14, not 13" -setup {
    fakePart {8 1.62332 13 1.975 14 2.054 15 2.136} 1.01
} -body {
    runBench
} -cleanup {
    source [file join $root tools trim_bench.tcl]
} -result {{untrimmed 8 1.4000 27 1.8} {trimmed {13 14 15} 1.7775 27 1.8}} -match glob \
    -output "*aim_mhz = 2.0200\n*law_code = 14\nf_mhz = 2.0540\ncode = 14\nerror_pct = 2.700\n"

test procedure-centred-keep "aimed 1 % high, 2.03 MHz is kept before 1.995 MHz, 1.5 % from 2.00 MHz" -setup {
    fakePart {8 1.6 13 1.95 14 1.995 15 2.03} 1.01
} -body {
    runBench
} -cleanup {
    source [file join $root tools trim_bench.tcl]
} -match glob -result * -output "*law_code = 14\nf_mhz = 2.0300\ncode = 15\nerror_pct = 1.500\n"

test procedure-centred-below "aimed 1 % high, 2.012 MHz just below the aim is kept before 2.06 MHz" -setup {
    fakePart {8 1.6 13 2.012 14 2.06 15 2.1} 1.01
} -body {
    runBench
} -cleanup {
    source [file join $root tools trim_bench.tcl]
} -match glob -result * -output "*code = 13\nerror_pct = 0.600\n"

test procedure-conditions "the trim runs at signoff's temperature and supply" -setup {
    fakePart {8 1.6 13 1.93 14 1.97 15 2.01}
} -body {
    global env
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) [temporaryDirectory]
    set env(SIGNOFF_TEMP) 125
    set env(SIGNOFF_VDD) 1.62
    catch {trim_bench::main}
    unset env(SIGNOFF_DIR) env(SIGNOFF_TEMP) env(SIGNOFF_VDD)
    array set env $saved
    lmap call $::calls {lrange $call 3 4}
} -cleanup {
    source [file join $root tools trim_bench.tcl]
} -result {{125 1.62} {125 1.62}} -match glob -output *

test procedure-failure "a failed simulation stops the bench with its message" -setup {
    fakePart {}
    proc ::trim_bench::simulate {folder codes tag slowest temp vdd} {
        error "ngspice failed on trim_$tag.sp"
    }
} -body {
    runBench
} -cleanup {
    source [file join $root tools trim_bench.tcl]
} -returnCodes error -result "ngspice failed on trim_untrimmed.sp"

test production-centring "the production trim aims at the target times the centring factor" -body {
    list $trim_search::target [expr {[trim_search::aim] == 2.0 * $trim_search::centring}]
} -result {2.0 1}

cleanupTests
