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

cleanupTests
