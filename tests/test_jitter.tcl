# Tests of the period-jitter arithmetic (tools/jitter.tcl)

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

# shapes of the generated cases (tests/cases/jitter_cases.tcl)
set white 1e-14
set rising 1e-30
set falling [expr {-sqrt($white * $rising)}]

# Closed forms of the weighted integrals from 100 kHz to 1 GHz for a white threshold spectrum,
# a sink spectrum rising as f^2 and a cross spectrum falling as f. Up to ten times 1/T the weights
# expand into a few cosines, and above it they are the constants 3/8, 1/(2 (pi f T)^2) and 0.
proc closedForm {threshold sink cross period} {
    set pi [expr {acos(-1)}]
    set t [expr {$period * 1e-9}]
    set low 1e5
    set high 1e9
    set switch [expr {10 / $t}]
    set top [expr {min($high, $switch)}]
    set above [expr {max(0.0, $high - $switch)}]

    set sampled {{f t pi} {expr {3 * $f / 8 + sin($pi * $f * $t) / (2 * $pi * $t) + sin(2 * $pi * $f * $t) / (16 * $pi * $t)}}}
    set averaged {{f t pi} {expr {$f - sin(2 * $pi * $f * $t) / (2 * $pi * $t)}}}
    set crossed {{f t pi} {expr {-cos($pi * $f * $t) / ($pi * $t) - cos(2 * $pi * $f * $t) / (4 * $pi * $t)}}}

    set thresholdSum [expr {$threshold * ([apply $sampled $top $t $pi] - [apply $sampled $low $t $pi] + 0.375 * $above)}]
    set sinkSum [expr {$sink / (2 * ($pi * $t) ** 2) * ([apply $averaged $top $t $pi] - [apply $averaged $low $t $pi] + $above)}]
    set crossSum [expr {$cross / (2 * $pi * $t) * ([apply $crossed $top $t $pi] - [apply $crossed $low $t $pi])}]
    set periodPpm [expr {1e6 * sqrt($thresholdSum + $sinkSum + $crossSum)}]
    dict create threshold_ppm [expr {1e6 * sqrt($thresholdSum)}] sink_ppm [expr {1e6 * sqrt($sinkSum)}] \
        period_ppm $periodPpm period_jitter_ps [expr {$periodPpm * $period * 1e-3}]
}

# Each figure within a relative tolerance of the closed form, as a list of mismatches
proc compare {case period threshold sink cross} {
    global cases
    set result [postFigures jitter.tcl [list [file join $cases $case] $period]]
    set expected [closedForm $threshold $sink $cross $period]
    set misses {}
    dict for {name value} $expected {
        if {![dict exists $result $name]} {
            lappend misses "$name missing"
        } elseif {abs([dict get $result $name] - $value) > 1e-4 * abs($value) + 1e-6} {
            lappend misses "$name [dict get $result $name], expected [format %.6g $value]"
        }
    }
    return $misses
}

proc jitterError {arguments} {
    postError jitter.tcl $arguments
}

# parts alone and together

test threshold-resolved "white threshold at 7.5 ns: cos^4 weight over the whole band, 1881 ppm" -body {
    list [compare jitter_threshold.txt 7.5 $white 0 0] [format %.0f [dict get [closedForm $white 0 0 7.5] threshold_ppm]]
} -result {{} 1881}

test threshold-averaged "white threshold at 1000 ns: 3/8 above 10 MHz, 1936 ppm" -body {
    list [compare jitter_threshold.txt 1000 $white 0 0] [format %.0f [dict get [closedForm $white 0 0 1000] threshold_ppm]]
} -result {{} 1936}

test sink-resolved "sink rising as f^2 at 7.5 ns: sinc^2 weight, 949 ppm" -body {
    list [compare jitter_sink.txt 7.5 0 $rising 0] [format %.0f [dict get [closedForm 0 $rising 0 7.5] sink_ppm]]
} -result {{} 949}

test sink-averaged "sink rising as f^2 at 1000 ns: 1/(2 (pi f T)^2) above 10 MHz, 7.1 ppm" -body {
    list [compare jitter_sink.txt 1000 0 $rising 0] [format %.1f [dict get [closedForm 0 $rising 0 1000] sink_ppm]]
} -result {{} 7.1}

test both-resolved "both parts and a negative cross term at 7.5 ns, 2074 ppm and 15.6 ps" -body {
    set expected [closedForm $white $rising $falling 7.5]
    list [compare jitter_both.txt 7.5 $white $rising $falling] \
        [format "%.0f %.1f" [dict get $expected period_ppm] [dict get $expected period_jitter_ps]]
} -result {{} {2074 15.6}}

test both-averaged "both parts at 1000 ns, mostly the averaged weights" -body {
    compare jitter_both.txt 1000 $white $rising $falling
} -result {}

test both-cancel "the cross term lowers the total below the root sum of the parts" -body {
    set result [postFigures jitter.tcl [list [file join $cases jitter_both.txt] 7.5]]
    set parts [expr {hypot([dict get $result threshold_ppm], [dict get $result sink_ppm])}]
    expr {[dict get $result period_ppm] < 0.99 * $parts}
} -result 1

# run folder
# A run folder is made for each test from the committed spectra and a log written here, as a
# bench run would leave them.
set runFolders [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] soko_jitter_[pid]]

proc runFolder {name spectra lines} {
    global cases
    global runFolders
    set folder [file join $runFolders $name]
    file mkdir $folder
    file copy -force [file join $cases $spectra noise.txt] [file join $folder noise.txt]
    set channel [open [file join $folder run.log] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

test run-folder "SIGNOFF_DIR alone: spectra and the 1 ms period of run.log give 1936.4 ppm and 1.9364 us" -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [runFolder jitter_run jitter_run \
        {"period_ns = 1.0000000000e+06" "turn_mv = 2.9906510000e+02" "sink_ua = 7.6850951700e+00"}]
} -body {
    set result [postFigures jitter.tcl {}]
    list [near [dict get $result period_ppm] [expr {1e6 * sqrt(0.375 * $white * (1e9 - 1e5))}] 0.01] \
        [near [dict get $result period_jitter_ps] [expr {1e6 * sqrt(0.375 * $white * (1e9 - 1e5)) * 1e3}] 10] \
        [dict get $result sink_ppm]
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result {1 1 0}

test run-no-period "a run log without period_ns fails" -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [runFolder jitter_no_period jitter_no_period {"turn_mv = 2.9906510000e+02"}]
} -body {
    jitterError {}
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -match glob -result "jitter: */jitter_no_period/run.log has no period_ns line"

file delete -force $runFolders

test run-no-folder "no arguments and no SIGNOFF_DIR fails" -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    jitterError {}
} -cleanup {
    array set env $saved
} -result "jitter: no spectra given and SIGNOFF_DIR is not set"

# faults

test missing-file "a missing spectra file fails" -body {
    jitterError [list [file join $cases jitter_absent.txt] 500]
} -match glob -result "jitter: cannot read */jitter_absent.txt"

test missing-column "spectra without the sink column fail" -body {
    jitterError [list [file join $cases jitter_no_sink.txt] 500]
} -match glob -result "jitter: */jitter_no_sink.txt has no column sink (has frequency threshold both)"

test garbled-line "a garbled value fails with its line" -body {
    jitterError [list [file join $cases jitter_garbled.txt] 500]
} -match glob -result "jitter: */jitter_garbled.txt line 4: '1.0e-1x' is not a number"

test short-band "spectra ending at 100 MHz fail" -body {
    jitterError [list [file join $cases jitter_short_band.txt] 500]
} -match glob -result "jitter: */jitter_short_band.txt covers 100000 to 1e+08 Hz, not 100000 to 1e+09 Hz"

test negative "a negative sink spectrum fails" -body {
    jitterError [list [file join $cases jitter_negative.txt] 500]
} -match glob -result "jitter: */jitter_negative.txt sink is negative (-2e-15) at 1.0000000000e+06 Hz"

test bad-period "a period that is not a positive number fails" -body {
    list [jitterError [list [file join $cases jitter_threshold.txt] 0]] \
        [jitterError [list [file join $cases jitter_threshold.txt] 5x]]
} -result {{jitter: bad period '0' ns} {jitter: bad period '5x' ns}}

cleanupTests
