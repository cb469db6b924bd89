# Tests of the warning-race classification (scripts/bias_ok_race.tcl)

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts bias_ok_race.tcl]

test race-none "a CLK that stays near ground is no pulse" -body {
    race::classify 0.05 0.2 50
} -result none

test race-whole "a pulse high for its whole 50 ns is whole" -body {
    race::classify 1.01 49.9 50
} -result whole

test race-runt "a full-swing pulse of 20 ns is a runt" -body {
    race::classify 1.0 20 50
} -result runt

test race-partial "a pulse that reaches half the supply is a runt" -body {
    race::classify 0.5 0.3 50
} -result runt

test race-half-length "a whole pulse of a 100 ns half period is a runt at 50 ns" -body {
    list [race::classify 1.0 50 100] [race::classify 1.0 50 50]
} -result {runt whole}

test race-garbled "a garbled figure fails" -body {
    race::classify 1.0 nan 50
} -returnCodes error -result "race: high_ns is 'nan', not a number"

test race-log "figures are read from a run's output" -body {
    race::figures "offset_ps = -34.1\nhigh_ns = 49.97\npeak_frac = 1.018\n"
} -result {offset_ps -34.1 high_ns 49.97 peak_frac 1.018}

test race-log-missing "a run that printed no width fails" -body {
    race::figures "offset_ps = -34.1\npeak_frac = 1.018\n"
} -returnCodes error -result "race: the run printed no high_ns"

test race-log-empty "a failed measure prints an empty value, which fails" -body {
    race::figures "offset_ps = \nhigh_ns = 49.97\npeak_frac = 1.018\n"
} -returnCodes error -result "race: offset_ps is '', not a number"

cleanupTests
