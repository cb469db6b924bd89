# Model parameters from the block runs of the model bench

source [file join [file dirname [info script]] wave.tcl]

namespace eval model_params {
    # The ramp window starts this long after the swing nodes were stepped, once the held source
    # has settled, and ends when S2 has fallen this far.
    variable rampStart 30e-9
    variable rampFall 0.15

    # The turn time is read at these two levels below the turn voltage on the falling ramp.
    variable turnLevels {0.1 0.2}
}

# Values printed as "name = number" in an ngspice log, as a dict
proc model_params::values {path} {
    if {![file readable $path]} {
        error "model_params: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} [string trim $line] -> name value]} {
            set value [string trim $value]
            if {![string is double -strict $value]} {
                error "model_params: $path gives '$value' for $name, not a number"
            }
            dict set result $name $value
        }
    }
    return $result
}

proc model_params::require {values names} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "model_params: no value for $name"
        }
    }
}

# Turning share u and turn voltage of the core
# The capacitor voltage on the ramp is x(u) = dV*tanh(G1*(1 - u)) - m*ln((2 - u)/u), where the
# tanh is the steering of the swing pair. The turn is the fold of x(u), where the loop gain
# G1*u*(2 - u)*dV/(2m)*sech^2(G1*(1 - u)) reaches 1.
proc model_params::fold {gain swing m} {
    if {$gain <= 0 || $swing <= 0 || $m <= 0} {
        error "model_params: stage-1 gain, swing and m must be positive ($gain, $swing, $m)"
    }
    set balance [expr {$gain * $swing / (2.0 * $m)}]
    if {$balance <= 1.0} {
        error "model_params: loop gain at balance [format %.3g $balance] does not exceed 1, the core does not regenerate"
    }
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 60} {incr step} {
        set u [expr {0.5 * ($low + $high)}]
        set loop [expr {$gain * $u * (2.0 - $u) * $swing / (2.0 * $m) / cosh($gain * (1.0 - $u))**2}]
        if {$loop < 1.0} {
            set low $u
        } else {
            set high $u
        }
    }
    set u [expr {0.5 * ($low + $high)}]
    set vturn [expr {$swing * tanh($gain * (1.0 - $u)) - $m * log((2.0 - $u) / $u)}]
    return [list $u $vturn]
}

# Least-squares slope of values against times over [from, to]
proc model_params::slope {times values from to} {
    set count 0
    set sumT 0.0
    set sumV 0.0
    set sumTT 0.0
    set sumTV 0.0
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        incr count
        set sumT [expr {$sumT + $time}]
        set sumV [expr {$sumV + $value}]
        set sumTT [expr {$sumTT + $time * $time}]
        set sumTV [expr {$sumTV + $time * $value}]
    }
    if {$count < 5} {
        error "model_params: fewer than five samples between $from and $to"
    }
    set denominator [expr {$count * $sumTT - $sumT * $sumT}]
    return [expr {($count * $sumTV - $sumT * $sumV) / $denominator}]
}

# Value of a sampled signal at a time, interpolated
proc model_params::at {times values time} {
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach sample [lrange $times 1 end] value [lrange $values 1 end] {
        if {$sample >= $time} {
            if {$sample == $previousTime} {
                return $value
            }
            return [expr {$previousValue + ($value - $previousValue) * ($time - $previousTime) / ($sample - $previousTime)}]
        }
        set previousTime $sample
        set previousValue $value
    }
    error "model_params: time $time lies after the run"
}

# First crossing at or after time from
proc model_params::firstCrossing {times values level direction from what} {
    foreach crossing [wave::crossings $times $values $level $direction] {
        if {$crossing >= $from} {
            return $crossing
        }
    }
    error "model_params: $what never happens after [format %.3g $from] s"
}

proc model_params::columns {data names} {
    foreach name $names {
        if {![dict exists $data $name]} {
            error "model_params: no column $name"
        }
    }
}

# Bias, core and buffer parameters from the rest run (values) and the ramp run
proc model_params::blocks {values ramp vdd drop} {
    variable rampStart
    variable rampFall
    set names {c0 i_swing i_stage1 vgs_low vgs_high i_low i_high trip trin x_minus x_plus y_minus y_plus ie1 ie2}
    for {set code 0} {$code < 16} {incr code} {
        lappend names d1_$code d2_$code
    }
    require $values $names
    set v [dict create]
    foreach name $names {
        dict set v $name [dict get $values $name]
    }

    # kit passives
    foreach {name current} {swing_resistance i_swing stage1_resistance i_stage1} {
        if {[dict get $v $current] <= 0} {
            error "model_params: $current is [dict get $v $current], not a positive current"
        }
        dict set params $name [expr {$drop / [dict get $v $current]}]
    }
    if {[dict get $v c0] <= 0} {
        error "model_params: timing capacitance [dict get $v c0] is not positive"
    }
    dict set params timing_capacitance [dict get $v c0]

    # sink current at each code
    set r1 [dict get $params stage1_resistance]
    for {set code 0} {$code < 16} {incr code} {
        set current [expr {(2.0 * $vdd - [dict get $v d1_$code] - [dict get $v d2_$code]) / (2.0 * $r1)}]
        if {$current <= 0} {
            error "model_params: sink current at code $code is not positive"
        }
        dict set params sink_current_$code $current
    }

    # m from the replicas
    set low [dict get $v i_low]
    set high [dict get $v i_high]
    if {$low <= 0 || $high <= $low} {
        error "model_params: replica currents $low and $high are out of order"
    }
    set m [expr {([dict get $v vgs_high] - [dict get $v vgs_low]) / log($high / $low)}]
    if {$m <= 0} {
        error "model_params: m is [format %.3g $m], not positive"
    }
    dict set params slope_factor $m

    # buffer
    set span [expr {[dict get $v x_plus] - [dict get $v x_minus]}]
    if {abs($span) < 1e-3} {
        error "model_params: the buffer sweep spans no input"
    }
    dict set params buffer_gain [expr {([dict get $v y_plus] - [dict get $v y_minus]) / $span}]
    dict set params buffer_common_mode [expr {0.5 * ([dict get $v trip] + [dict get $v trin])}]

    # tail current, from the swing resistors at rest less what the held nodes take
    set r [dict get $params swing_resistance]
    set tail [expr {2.0 * $drop / $r - [dict get $v ie1] - [dict get $v ie2]}]
    if {$tail <= 0} {
        error "model_params: tail current [format %.3g $tail] A is not positive"
    }
    dict set params tail_current $tail

    # node capacitance from the ramp of S2 on its sink
    columns $ramp {time v(s2)}
    set times [dict get $ramp time]
    set s2 [dict get $ramp v(s2)]
    set start [at $times $s2 $rampStart]
    set end {}
    foreach time $times value $s2 {
        if {$time > $rampStart && $value <= $start - $rampFall} {
            set end $time
            break
        }
    }
    if {$end eq ""} {
        error "model_params: S2 does not fall [format %.3g $rampFall] V on its sink"
    }
    set rate [slope $times $s2 $rampStart $end]
    if {$rate >= 0} {
        error "model_params: S2 rises on the ramp"
    }
    set total [expr {[dict get $params sink_current_8] / -$rate}]
    set node [expr {$total - [dict get $params timing_capacitance]}]
    if {$node < 0} {
        error "model_params: the ramp gives [format %.4g $total] F, less than the timing capacitor"
    }
    dict set params node_capacitance $node
    return $params
}

# Stage-1 gain and turn of the core from block parameters at a code
proc model_params::turn {params code} {
    set current [dict get $params sink_current_$code]
    set m [dict get $params slope_factor]
    set gain [expr {[dict get $params stage1_resistance] * $current / $m}]
    set swing [expr {[dict get $params tail_current] * [dict get $params swing_resistance]}]
    return [list $gain {*}[fold $gain $swing $m]]
}

# Turn time of the running core: the time from the capacitor passing the turn voltage until the
# falling ramp is back at its full slope, less the time that ramp would take from the turn voltage.
# It is negative where the core turns below the computed turn voltage, at a low stage-1 gain.
proc model_params::turnTime {data vturn} {
    variable turnLevels
    columns $data {time x}
    set times [dict get $data time]
    set x [dict get $data x]
    lassign $turnLevels near far
    set passes [wave::crossings $times $x $vturn rise]
    set result {}
    foreach pass [lreverse $passes] {
        set first {}
        set second {}
        foreach crossing [wave::crossings $times $x [expr {$vturn - $near}] fall] {
            if {$crossing > $pass} {
                set first $crossing
                break
            }
        }
        foreach crossing [wave::crossings $times $x [expr {$vturn - $far}] fall] {
            if {$crossing > $pass} {
                set second $crossing
                break
            }
        }
        if {$first ne "" && $second ne ""} {
            set rate [expr {($far - $near) / ($second - $first)}]
            set result [expr {$first - $pass - $near / $rate}]
            break
        }
    }
    if {$result eq ""} {
        error "model_params: the capacitor never passes the turn voltage [format %.4f $vturn] V and falls back"
    }
    return $result
}

# Timing of the bias and comparator run
proc model_params::sequence {data vdd} {
    columns $data {time v(run) ediff v(clk_raw) v(alive) v(bias_ok) iref}
    set times [dict get $data time]
    set half [expr {0.5 * $vdd}]
    set run [dict get $data v(run)]
    set alive [dict get $data v(alive)]
    set warning [dict get $data v(bias_ok)]
    set clock [dict get $data v(clk_raw)]
    set difference [dict get $data ediff]
    set reference [dict get $data iref]

    # wake
    set start [firstCrossing $times $run $half rise 0 "RUN rising"]
    set aliveRise [firstCrossing $times $alive $half rise $start "ALIVE rising"]
    set warningRise [firstCrossing $times $warning $half rise $start "BIAS_OK rising"]
    dict set params bias_settle_time [expr {$aliveRise - $start}]
    dict set params warning_rise_time [expr {$warningRise - $start}]

    # comparator
    set fall [firstCrossing $times $difference 0 fall $aliveRise "E1 - E2 falling"]
    set rise [firstCrossing $times $difference 0 rise $fall "E1 - E2 rising"]
    if {[at $times $alive $fall] < $half} {
        error "model_params: ALIVE is low when the swing nodes turn"
    }
    set before [at $times $clock [expr {$fall - 2e-9}]]
    set polarity [expr {$before > $half ? 1 : -1}]
    set first [firstCrossing $times $clock $half [expr {$polarity > 0 ? "fall" : "rise"}] $fall "CLK_RAW after E1 falls below E2"]
    set second [firstCrossing $times $clock $half [expr {$polarity > 0 ? "rise" : "fall"}] $rise "CLK_RAW after E1 rises above E2"]
    if {$first > $rise || $second - $rise > $rise - $fall} {
        error "model_params: CLK_RAW does not follow the swing nodes"
    }
    dict set params comparator_delay [expr {0.5 * ($first - $fall + $second - $rise)}]
    dict set params comparator_polarity $polarity

    # abrupt loss of the reference
    # The pin capacitance is still charging when RUN rises, so the settled reference is read at
    # the second turn of the swing nodes.
    set nominal [at $times $reference $rise]
    if {$nominal <= 0} {
        error "model_params: no reference current before the loss"
    }
    set loss [firstCrossing $times $reference [expr {0.5 * $nominal}] fall $rise "the reference loss"]
    dict set params warning_delay [expr {[firstCrossing $times $warning $half fall $loss "BIAS_OK falling"] - $loss}]
    dict set params alive_delay [expr {[firstCrossing $times $alive $half fall $loss "ALIVE falling"] - $loss}]

    # sleep, and the wake after it
    set back [firstCrossing $times $reference [expr {0.5 * $nominal}] rise $loss "the reference return"]
    set warningBack [firstCrossing $times $warning $half rise $back "BIAS_OK returning"]
    set aliveBack [firstCrossing $times $alive $half rise $back "ALIVE returning"]
    set sleep [firstCrossing $times $run $half fall [expr {max($warningBack, $aliveBack)}] "RUN falling"]
    dict set params sleep_warning_delay [expr {[firstCrossing $times $warning $half fall $sleep "BIAS_OK falling in sleep"] - $sleep}]
    dict set params sleep_delay [expr {[firstCrossing $times $alive $half fall $sleep "ALIVE falling in sleep"] - $sleep}]
    set wake [firstCrossing $times $run $half rise $sleep "RUN rising after sleep"]
    set warningAgain [firstCrossing $times $warning $half rise $wake "BIAS_OK rising after sleep"]
    set aliveAgain [firstCrossing $times $alive $half rise $wake "ALIVE rising after sleep"]

    # trip currents on the slow fall
    set settled [expr {max($warningAgain, $aliveAgain)}]
    set warningTrip [firstCrossing $times $warning $half fall $settled "BIAS_OK falling on the slow fall"]
    set aliveTrip [firstCrossing $times $alive $half fall $settled "ALIVE falling on the slow fall"]
    dict set params warning_trip_current [at $times $reference $warningTrip]
    dict set params alive_trip_current [at $times $reference $aliveTrip]
    return $params
}

# Supply at which the power-on reset releases on the ramp
proc model_params::por {data} {
    columns $data {time v(vramp) v(por_n)}
    set times [dict get $data time]
    set above {}
    foreach supply [dict get $data v(vramp)] level [dict get $data v(por_n)] {
        lappend above [expr {$supply > 0.5 ? $level - 0.5 * $supply : -1.0}]
    }
    set release [firstCrossing $times $above 0 rise 0 "POR_N rising"]
    return [dict create por_release_voltage [at $times [dict get $data v(vramp)] $release]]
}

# Parameter file, one "name value" line each after the header lines
proc model_params::write {params path header} {
    set channel [open $path w]
    foreach line $header {
        puts $channel "# $line"
    }
    foreach name [lsort -dictionary [dict keys $params]] {
        puts $channel [format "%s %.6g" $name [dict get $params $name]]
    }
    close $channel
}
