# Tests of the datasheet script's figure reading and slopes (scripts/datasheet.tcl)

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
set datasheet_procs_only 1
source [file join $root scripts datasheet.tcl]

set runText [join {
    "datasheet: temp_85"
    "core_clock tt temp=85.0: freq_mhz=1.8828"
    "Not a sign-off. Schematic of soko_bias; runs in build/datasheet/temp_85/spec"} \n]

# figures of a run

test parse-one "one figure after the point" -body {
    parse_figures $runText core_clock
} -result {freq_mhz 1.8828}

test parse-several "several figures at the corner itself" -body {
    parse_figures "noise tt: period_ns=515.57, turn_mv=299.07, iref_term_pct=-0.231" noise
} -result {period_ns 515.57 turn_mv 299.07 iref_term_pct -0.231}

test parse-other-bench "lines of another bench are not read" -body {
    parse_figures "noise tt: period_ns=515.57\ncore_clock tt: freq_mhz=1.9383" core_clock
} -result {freq_mhz 1.9383}

test parse-prefix "a bench whose name ends another bench's name reads none of its lines" -body {
    parse_figures "core_clock tt: freq_mhz=1.9383" clock
} -result {}

test parse-none "a run without the bench's line gives no figure" -body {
    parse_figures "Not a sign-off." core_clock
} -result {}

test parse-garbled-pair "a pair without = fails" -body {
    parse_figures "core_clock tt: freq_mhz 1.9383" core_clock
} -returnCodes error -result "datasheet: cannot read 'freq_mhz 1.9383' in 'core_clock tt: freq_mhz 1.9383'"

test parse-garbled-value "a value that is not a number fails" -body {
    parse_figures "noise tt: period_ns=515.57, turn_mv=2.9x" noise
} -returnCodes error -result "datasheet: turn_mv = 2.9x is not a number in 'noise tt: period_ns=515.57, turn_mv=2.9x'"

test parse-nan "a failed measurement printed as nan fails" -body {
    parse_figures "noise tt: period_jitter_ps=nan" noise
} -returnCodes error -result "datasheet: period_jitter_ps = nan is not a number in 'noise tt: period_jitter_ps=nan'"

# slopes

test slope-temperature "1.9938 MHz at -40 C and 1.8379 MHz at 125 C around 1.9383 MHz read -487 ppm/K" -body {
    format %.1f [expr {1e6 * [relative_slope 1.9938 1.8379 1.9383 165]}]
} -result -487.5

test slope-sign "a rise reads positive, and the ends given the other way round read negative" -body {
    list [near [relative_slope 1.9 2.1 2.0 0.2] 0.5 1e-9] [near [relative_slope 2.1 1.9 2.0 0.2] -0.5 1e-9]
} -result {1 1}

test slope-nominal "the change is a share of the nominal value, not of either end" -body {
    near [relative_slope 1.0 1.5 2.5 1] 0.2 1e-9
} -result 1

test slope-garbled "a garbled end fails" -body {
    relative_slope 1.9 2.1x 2.0 0.2
} -returnCodes error -result "datasheet: '2.1x' is not a number"

test slope-zero "a zero nominal value fails" -body {
    relative_slope 1.9 2.1 0 0.2
} -returnCodes error -result "datasheet: zero nominal value or span"

cleanupTests
