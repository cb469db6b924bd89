# Tests of the start-up measurement (tools/post_startup.tcl) and of the core run figures

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts core_run.tcl]

proc startupFigures {file} {
    global cases
    postFigures post_startup.tcl [list [file join $cases $file]]
}

# start-up
test startup-b-worst "full swing 0.6 us after RUN in a and 1.05 us in b gives b" -body {
    set result [startupFigures startup_b_worst.txt]
    list [near [dict get $result start_a_us] 0.6 0.003] \
        [near [dict get $result start_b_us] 1.05 0.003] \
        [near [dict get $result start_us] 1.05 0.003]
} -result {1 1 1}

test startup-a-worst "full swing 1.1 us after RUN in a and 0.3 us in b gives a" -body {
    set result [startupFigures startup_a_worst.txt]
    list [near [dict get $result start_a_us] 1.1 0.003] \
        [near [dict get $result start_b_us] 0.3 0.003] \
        [near [dict get $result start_us] 1.1 0.003]
} -result {1 1 1}

test startup-rests "a state left at rest is an error, not a number" -body {
    startupFigures startup_b_rests.txt
} -returnCodes error -match glob -result "*never swings*"

test startup-stops "a state that stops swinging is an error" -body {
    startupFigures startup_a_stops.txt
} -returnCodes error -match glob -result "*does not keep swinging*"

test startup-missing "a missing waveform file fails" -body {
    startupFigures startup_none.txt
} -returnCodes error -match glob -result "*cannot read*"

test startup-garbled "a garbled number fails" -body {
    startupFigures startup_garbled.txt
} -returnCodes error -match glob -result "*not a number*"

# core run figures
# A synthetic settled run: E1 - E2 is a trapezoid of 0.35 V with 20 ns edges and 0.25 us half
# periods, the capacitor a triangle of 0.28 V peaking at the crossings, and M1 carries half its
# sink current while E1 is low but 1.5 times it while E1 is high (M2 the other way round).
proc syntheticRun {{without {}}} {
    set half 0.25e-6
    set edge 20e-9
    set sink 7e-6
    set m 0.046
    set data {}
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {$i * 1e-9}]
        set phase [expr {fmod($time, 2 * $half)}]
        if {$phase < $edge / 2} {
            set difference [expr {0.35 * $phase / ($edge / 2)}]
        } elseif {$phase < $half - $edge / 2} {
            set difference 0.35
        } elseif {$phase < $half + $edge / 2} {
            set difference [expr {0.35 * ($half - $phase) / ($edge / 2)}]
        } elseif {$phase < 2 * $half - $edge / 2} {
            set difference -0.35
        } else {
            set difference [expr {-0.35 * (2 * $half - $phase) / ($edge / 2)}]
        }
        if {$phase < $half} {
            set capacitor [expr {-0.28 + 0.56 * $phase / $half}]
        } else {
            set capacitor [expr {0.28 - 0.56 * ($phase - $half) / $half}]
        }
        set m1 [expr {$difference > 0 ? 1.5 * $sink : 0.5 * $sink}]
        set m2 [expr {$difference > 0 ? 0.5 * $sink : 1.5 * $sink}]
        set row [dict create time $time \
            v(E1) [expr {1.625 + 0.5 * $difference}] v(E2) [expr {1.625 - 0.5 * $difference}] \
            v(S1) [expr {1.2 + 0.5 * $capacitor}] v(S2) [expr {1.2 - 0.5 * $capacitor}] \
            d1 [expr {$difference > 0 ? 1.5 : 1.8}] d2 [expr {$difference > 0 ? 1.8 : 1.5}] \
            vgs_low 0.6 vgs_high [expr {0.6 + $m * log(3.0)}] i_low 3.3e-6 i_high 9.9e-6 \
            i_m1 $m1 i_m2 $m2 i_sink1 $sink i_sink2 $sink i_tail 20e-6]
        dict for {name value} $row {
            if {$name ne $without} {
                dict lappend data $name $value
            }
        }
    }
    return $data
}

test core-run-figures "synthetic run gives its frequency, swing, turns, share and m" -body {
    set figures [core_run::figures [syntheticRun]]
    # The turn starts 1 ns before E1 - E2 leaves 90 % of 0.35 V, 9 ns before the crossing, where
    # the capacitor is 0.28 - 0.56 * 10 ns / 0.25 us = 0.2576 V from zero.
    list [near [dict get $figures f_mhz] 2.0 0.001] \
        [near [dict get $figures swing_v] 0.35 0.001] \
        [near [dict get $figures turn_high_v] 0.2576 0.003] \
        [near [dict get $figures turn_low_v] -0.2576 0.003] \
        [near [dict get $figures capacitor_peak_v] 0.28 0.001] \
        [near [dict get $figures u] 0.5 0.001] \
        [near [dict get $figures m_mv] 46.0 0.1] \
        [near [dict get $figures stage1_gain] [expr {0.15 / 0.046}] 0.01] \
        [near [dict get $figures balance_gain] [expr {0.15 / 0.046 * 0.35 / 0.092}] 0.05] \
        [near [dict get $figures i_ua] 7.0 0.001] \
        [near [dict get $figures il_ua] 20.0 0.001]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test core-run-missing-column "a run without the tail current fails" -body {
    core_run::figures [syntheticRun i_tail]
} -returnCodes error -match glob -result "*no column i_tail*"

test core-run-at-rest "a run with no turns fails" -body {
    set data [syntheticRun]
    dict set data v(E2) [dict get $data v(E1)]
    core_run::figures $data
} -returnCodes error -match glob -result "*fewer than*"

cleanupTests
