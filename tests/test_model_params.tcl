# Tests of the model parameter extraction (tools/model_params.tcl) on signals with known answers

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tools model_params.tcl]

# Piecewise-linear signals sampled at the union of their corners, so that every interpolated
# crossing is exact. Each signal is a list of time value pairs, held flat past its ends.
proc pwlValue {points time} {
    lassign $points previousTime previousValue
    if {$time <= $previousTime} {
        return $previousValue
    }
    foreach {pointTime value} [lrange $points 2 end] {
        if {$time <= $pointTime} {
            return [expr {$previousValue + ($value - $previousValue) * ($time - $previousTime) / ($pointTime - $previousTime)}]
        }
        set previousTime $pointTime
        set previousValue $value
    }
    return $previousValue
}

proc pwlData {signals} {
    set times {}
    dict for {name points} $signals {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set data [dict create time $times]
    dict for {name points} $signals {
        set values {}
        foreach time $times {
            lappend values [pwlValue $points $time]
        }
        dict set data $name $values
    }
    return $data
}

# rest-run values: R = 18 kohm, R1 = 24 kohm, I = 5 uA + 0.25 uA per code, m = 0.05, G = 1.1
proc restValues {} {
    set values [dict create c0 3e-12 i_swing 1e-5 i_stage1 7.5e-6 \
        vgs_low 0.6 vgs_high [expr {0.6 + 0.05 * log(3.0)}] i_low 3.5e-6 i_high 10.5e-6 \
        trip 1.5 trin 1.52 x_minus -0.3 x_plus 0.3 y_minus -0.33 y_plus 0.33 ie1 1e-6 ie2 2e-6]
    for {set code 0} {$code < 16} {incr code} {
        set current [expr {5e-6 + 0.25e-6 * $code}]
        dict set values d1_$code [expr {1.8 - 24000 * ($current + 1e-7)}]
        dict set values d2_$code [expr {1.8 - 24000 * ($current - 1e-7)}]
    }
    return $values
}

# S2 falls on 7 uA into 3 pF plus 0.2 pF from 20 ns, sampled every nanosecond
proc rampData {} {
    set rate [expr {7e-6 / 3.2e-12}]
    set times {}
    set values {}
    for {set step 0} {$step <= 150} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend times $time
        lappend values [expr {$time < 20e-9 ? 1.1 : 1.1 - $rate * ($time - 20e-9)}]
    }
    dict create time $times v(s2) $values
}

# values
test params-values "name = value lines of a log, other lines left out" -body {
    set values [model_params::values [file join $cases model_values.txt]]
    list [dict get $values d1_8] [dict get $values c0] [dict get $values i_swing] [dict size $values]
} -result {1.632000e+00 2.99e-12 1.000000e-05 3}

test params-values-garbled "a value that is not a number fails" -body {
    model_params::values [file join $cases model_values_garbled.txt]
} -returnCodes error -result "model_params: [file join $cases model_values_garbled.txt] gives '1.0000e-0x' for i_swing, not a number"

test params-values-missing "a log that is not there fails" -body {
    model_params::values [file join $cases model_values_none.txt]
} -returnCodes error -match glob -result "model_params: cannot read *model_values_none.txt"

# blocks
test params-blocks "passives, sink currents, m, buffer, tail and node capacitance" -body {
    set params [model_params::blocks [restValues] [rampData] 1.8 0.18]
    list [near [dict get $params swing_resistance] 18000 0.01] \
        [near [dict get $params stage1_resistance] 24000 0.01] \
        [near [dict get $params sink_current_0] 5e-6 1e-12] \
        [near [dict get $params sink_current_8] 7e-6 1e-12] \
        [near [dict get $params sink_current_15] 8.75e-6 1e-12] \
        [near [dict get $params slope_factor] 0.05 1e-9] \
        [near [dict get $params buffer_gain] 1.1 1e-9] \
        [near [dict get $params buffer_common_mode] 1.51 1e-9] \
        [near [dict get $params tail_current] 17e-6 1e-12] \
        [near [dict get $params timing_capacitance] 3e-12 1e-18] \
        [near [dict get $params node_capacitance] 0.2e-12 1e-16]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test params-blocks-inverted-buffer "a buffer that inverts gives a negative gain" -body {
    set values [restValues]
    dict set values y_minus 0.33
    dict set values y_plus -0.33
    near [dict get [model_params::blocks $values [rampData] 1.8 0.18] buffer_gain] -1.1 1e-9
} -result 1

test params-blocks-replicas-swapped "replica drops in the wrong order fail" -body {
    set values [restValues]
    dict set values vgs_low [dict get [restValues] vgs_high]
    dict set values vgs_high 0.6
    model_params::blocks $values [rampData] 1.8 0.18
} -returnCodes error -result "model_params: m is -0.05, not positive"

test params-blocks-missing "a rest value left out fails" -body {
    model_params::blocks [dict remove [restValues] ie2] [rampData] 1.8 0.18
} -returnCodes error -result "model_params: no value for ie2"

test params-blocks-flat-ramp "an S2 that never falls fails" -body {
    model_params::blocks [restValues] [pwlData {v(s2) {0 1.1 150e-9 1.1}}] 1.8 0.18
} -returnCodes error -result "model_params: S2 does not fall 0.15 V on its sink"

# fold
# A gain of 4 and a swing of 2m*cosh(2)^2/3 put the loop gain at exactly 1 at u = 0.5.
test params-fold "turn share and turn voltage at a known fold" -body {
    set swing [expr {2.0 * 0.046 * cosh(2.0) ** 2 / 3.0}]
    lassign [model_params::fold 4.0 $swing 0.046] share vturn
    list [near $share 0.5 1e-9] [near $vturn [expr {$swing * tanh(2.0) - 0.046 * log(3.0)}] 1e-9]
} -result {1 1}

test params-fold-weak "a loop gain at balance below 1 fails" -body {
    model_params::fold 2.0 0.04 0.046
} -returnCodes error -result "model_params: loop gain at balance 0.87 does not exceed 1, the core does not regenerate"

test params-turn "stage-1 gain from R1, I and m" -body {
    set params [dict create sink_current_8 8e-6 slope_factor 0.046 stage1_resistance 23000 \
        tail_current [expr {2.0 * 0.046 * cosh(2.0) ** 2 / 3.0 / 20000}] swing_resistance 20000]
    lassign [model_params::turn $params 8] gain share
    list [near $gain 4.0 1e-9] [near $share 0.5 1e-9]
} -result {1 1}

# turn time
# The capacitor rises at 2.4 V/us from -0.3 V, keeps rising for a given time after it passes
# V_turn = 0.3 V and falls back at the same rate, so each turn time is twice that time. A last
# rise may end the run without turning.
proc turnData {overshoots {unfinished 0}} {
    set rate 2.4e6
    set time 0.0
    set points [list $time -0.3]
    foreach overshoot $overshoots {
        set time [expr {$time + 0.6 / $rate + $overshoot}]
        set peak [expr {0.3 + $rate * $overshoot}]
        lappend points $time $peak
        set time [expr {$time + ($peak + 0.3) / $rate}]
        lappend points $time -0.3
    }
    if {$unfinished} {
        lappend points [expr {$time + 0.7 / $rate}] 0.4
    }
    pwlData [list x $points]
}

test params-turn-time "the last turn, a shorter one first" -body {
    near [model_params::turnTime [turnData {5e-9 8e-9}] 0.3] 16e-9 1e-13
} -result 1

test params-turn-time-reversed "the last turn, a longer one first" -body {
    near [model_params::turnTime [turnData {8e-9 5e-9}] 0.3] 10e-9 1e-13
} -result 1

test params-turn-time-unfinished "a rise that never turns back is passed over" -body {
    near [model_params::turnTime [turnData {8e-9 5e-9} 1] 0.3] 10e-9 1e-13
} -result 1

test params-turn-time-none "a capacitor that stays below the turn voltage fails" -body {
    model_params::turnTime [turnData {8e-9 5e-9}] 0.5
} -returnCodes error -result "model_params: the capacitor never passes the turn voltage 0.5000 V and falls back"

test params-turn-time-column "a run without the capacitor column fails" -body {
    model_params::turnTime [pwlData {y {0 0 1e-6 1}}] 0.3
} -returnCodes error -result "model_params: no column x"

# bias and comparator timing
# RUN passes half the supply at 20.5 ns, BIAS_OK 0.5 ns later and ALIVE at 400 ns. E1 - E2 falls at
# 1.0 us and rises at 1.3 us, and CLK_RAW follows E1 2 ns later. The reference is lost at 1.6 us,
# BIAS_OK falls 20 ns and ALIVE 1.1 us after its half-way point at 1.61 us, and both return. RUN
# falls at 7.0005 us for a sleep, BIAS_OK falls 10 ns and ALIVE 150 ns later, and both return
# after RUN. On the slow fall from 9 to 12 us BIAS_OK trips at 5 uA and ALIVE 1.1 us after the
# reference has gone. The reference itself rises over the first 100 ns, as the pin capacitance
# charges.
proc sequenceData {{polarity 1}} {
    set high [expr {$polarity > 0 ? 1.8 : 0}]
    set low [expr {$polarity > 0 ? 0 : 1.8}]
    pwlData [list \
        v(run) {0 0 20e-9 0 21e-9 1.8 7e-6 1.8 7.001e-6 0 8e-6 0 8.001e-6 1.8} \
        v(bias_ok) {0 0 20.5e-9 0 21.5e-9 1.8 1.6295e-6 1.8 1.6305e-6 0 6.05e-6 0 6.051e-6 1.8 7.01e-6 1.8 7.011e-6 0 8.02e-6 0 8.021e-6 1.8 10.4995e-6 1.8 10.5005e-6 0} \
        v(alive) {0 0 399.5e-9 0 400.5e-9 1.8 2.7095e-6 1.8 2.7105e-6 0 6.4e-6 0 6.401e-6 1.8 7.15e-6 1.8 7.151e-6 0 8.4e-6 0 8.401e-6 1.8 13.0995e-6 1.8 13.1005e-6 0} \
        ediff {0 0.36 0.999e-6 0.36 1.001e-6 -0.36 1.299e-6 -0.36 1.301e-6 0.36} \
        v(clk_raw) [list 0 $low 500e-9 $low 500.5e-9 $high 1.0015e-6 $high 1.0025e-6 $low 1.3015e-6 $low 1.3025e-6 $high] \
        iref {0 0 100e-9 10e-6 1.6e-6 10e-6 1.62e-6 0 6e-6 0 6.02e-6 10e-6 9e-6 10e-6 12e-6 0 15e-6 0}]
}

test params-sequence "settling, comparator delay and polarity, loss delays and trips" -body {
    set params [model_params::sequence [sequenceData] 1.8]
    list [near [dict get $params bias_settle_time] 379.5e-9 1e-12] \
        [near [dict get $params warning_rise_time] 0.5e-9 1e-12] \
        [near [dict get $params comparator_delay] 2e-9 1e-12] \
        [dict get $params comparator_polarity] \
        [near [dict get $params warning_delay] 20e-9 1e-12] \
        [near [dict get $params alive_delay] 1.1e-6 1e-12] \
        [near [dict get $params warning_trip_current] 5e-6 1e-11] \
        [near [dict get $params alive_trip_current] 0 1e-11] \
        [near [dict get $params sleep_warning_delay] 10e-9 1e-12] \
        [near [dict get $params sleep_delay] 150e-9 1e-12]
} -result {1 1 1 1 1 1 1 1 1 1}

test params-sequence-inverted "a comparator that is high while E1 is low" -body {
    dict get [model_params::sequence [sequenceData -1] 1.8] comparator_polarity
} -result -1

test params-sequence-column "a run without the reference column fails" -body {
    model_params::sequence [dict remove [sequenceData] iref] 1.8
} -returnCodes error -result "model_params: no column iref"

# power-on reset
test params-por "release where POR_N passes half the supply on the ramp" -body {
    set data [pwlData {v(vramp) {0 0 10e-6 1.8 12e-6 1.8} v(por_n) {0 0 7.5e-6 0 7.51e-6 1.3518 10e-6 1.8}}]
    near [dict get [model_params::por $data] por_release_voltage] 1.35 0.002
} -result 1

test params-por-never "a reset that never releases fails" -body {
    model_params::por [pwlData {v(vramp) {0 0 10e-6 1.8} v(por_n) {0 0 10e-6 0}}]
} -returnCodes error -result "model_params: POR_N rising never happens after 0 s"

cleanupTests
