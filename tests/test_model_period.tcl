# Tests of the model's period arithmetic against the closed-form ramp integral, and of the whole
# model's clock, triangle and wake-up on a parameter set with known figures

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

set model [file join $root model soko_model.sv]
set sequencer [file join $root rtl soko_seq.sv]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] soko_model_tests_[pid]]
file mkdir $work

proc compile {top sources} {
    global work
    set image [file join $work $top.vvp]
    exec iverilog -g2012 -s $top -o $image {*}$sources 2>@1
    return $image
}

# Printed "name = value" lines of a simulation, as a dict
proc simulate {image arguments} {
    set output [exec vvp -n $image {*}$arguments 2>@1]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc arithmetic {values} {
    global model root
    set image [compile model_period_tb [list $model [file join $root tests cases model_period_tb.sv]]]
    set arguments {}
    dict for {name value} $values {
        lappend arguments +$name=$value
    }
    simulate $image $arguments
}

# Closed form of the ramp integral without steering (tanh = 1), from the share u_a at -V_turn to
# the turn u: m * ln(1/(1 - u)^2 - 1) between the two.
proc closedForm {swing m turn} {
    set k [expr {2.0 * $swing / $m - log((2.0 - $turn) / $turn)}]
    set start [expr {2.0 / (1.0 + exp($k))}]
    set upper [expr {log(1.0 / (1.0 - $turn) ** 2 - 1.0)}]
    set lower [expr {log((2.0 - $start) * $start) - 2.0 * log(1.0 - $start)}]
    expr {$m * ($upper - $lower)}
}

proc relative {value expected} {
    expr {abs($value / $expected - 1.0)}
}

# Swing of a stage-1 gain and turn share at which the loop gain is exactly 1
proc foldSwing {m gain turn} {
    expr {2.0 * $m * cosh($gain * (1.0 - $turn)) ** 2 / ($gain * $turn * (2.0 - $turn))}
}

# Ramp integral in x by the midpoint rule, the share found by bisection at each point: slow, but
# independent of the model's integral over ln(u)
proc referenceIntegral {swing m gain turn steps} {
    set voltage {apply {{u swing m gain} {
        expr {$swing * tanh($gain * (1.0 - $u)) - $m * log((2.0 - $u) / $u)}
    }}}
    set vturn [{*}$voltage $turn $swing $m $gain]
    set width [expr {2.0 * $vturn / $steps}]
    set sum 0.0
    for {set step 0} {$step < $steps} {incr step} {
        set x [expr {-$vturn + ($step + 0.5) * $width}]
        set low 0.0
        set high $turn
        for {set i 0} {$i < 50} {incr i} {
            set u [expr {0.5 * ($low + $high)}]
            if {[{*}$voltage $u $swing $m $gain] < $x} {
                set low $u
            } else {
                set high $u
            }
        }
        set sum [expr {$sum + $width / (1.0 - 0.5 * ($low + $high))}]
    }
    return $sum
}

# ramp integral
test period-closed-form-half "turn at u = 0.5, swing 7 m, no steering" -body {
    set result [arithmetic {swing 0.322 m 0.046 gain 1000 turn 0.5 current 7.8e-6 capacitance 3.2e-12 turn_time 7e-9}]
    set expected [closedForm 0.322 0.046 0.5]
    list [expr {[relative [dict get $result integral] $expected] < 1e-6}] \
        [expr {[relative [dict get $result half_period] [expr {3.2e-12 / 7.8e-6 * $expected + 7e-9}]] < 1e-6}]
} -result {1 1}

test period-closed-form-early "turn at u = 0.3, swing 5 m, no steering" -body {
    set result [arithmetic {swing 0.25 m 0.05 gain 1000 turn 0.3 current 5e-6 capacitance 2e-12 turn_time 0}]
    set expected [closedForm 0.25 0.05 0.3]
    list [expr {[relative [dict get $result integral] $expected] < 1e-6}] \
        [expr {[relative [dict get $result half_period] [expr {2e-12 / 5e-6 * $expected}]] < 1e-6}]
} -result {1 1}

# The slowed ramp adds about 2m*ln(1.5) to 2*V_turn at u = 0.5 and a swing of 7 m.
test period-slowed-ramp "the integral exceeds 2 V_turn by 0.81 m" -body {
    set result [arithmetic {swing 0.322 m 0.046 gain 1000 turn 0.5 current 7.8e-6 capacitance 3.2e-12 turn_time 0}]
    set extra [expr {([dict get $result integral] - 2.0 * [dict get $result turn_voltage]) / 0.046}]
    expr {abs($extra - 2.0 * log(1.5)) < 0.002}
} -result 1

# turn
test period-fold "a gain of 4 with the swing for a fold at u = 0.5" -body {
    set swing [foldSwing 0.046 4.0 0.5]
    set result [arithmetic [list swing $swing m 0.046 gain 4.0 turn 0.5 current 8e-6 capacitance 3.2e-12 turn_time 0]]
    list [expr {abs([dict get $result turning_share] - 0.5) < 1e-9}] \
        [expr {abs([dict get $result turn_voltage] - ($swing * tanh(2.0) - 0.046 * log(3.0))) < 1e-9}]
} -result {1 1}

test period-fold-late "a gain of 6 with the swing for a fold at u = 0.7" -body {
    set swing [foldSwing 0.05 6.0 0.7]
    set result [arithmetic [list swing $swing m 0.05 gain 6.0 turn 0.7 current 8e-6 capacitance 3.2e-12 turn_time 0]]
    expr {abs([dict get $result turning_share] - 0.7) < 1e-9}
} -result 1

test period-steered "with steering the integral matches a midpoint sum in x" -body {
    set swing [foldSwing 0.046 4.0 0.5]
    set result [arithmetic [list swing $swing m 0.046 gain 4.0 turn 0.5 current 8e-6 capacitance 3.2e-12 turn_time 0]]
    expr {[relative [dict get $result integral] [referenceIntegral $swing 0.046 4.0 0.5 1000]] < 2e-4}
} -result 1

# whole model
# The case file has the fold at u = 0.5 at code 8, so the half period is C/I times the
# reference integral plus the turn time, and the turn voltage is known.
set caseFile [file join $cases model_params_case.txt]
set swing [foldSwing 0.046 4.0 0.5]
set caseHalf [expr {3.2e-12 / 8e-6 * [referenceIntegral $swing 0.046 4.0 0.5 1000] + 7e-9}]
set caseTurn [expr {$swing * tanh(2.0) - 0.046 * log(3.0)}]

proc modelFigures {parameters} {
    global model sequencer root
    set image [compile soko_model_tb [list $model $sequencer [file join $root model model_tb.sv]]]
    simulate $image [list +soko_params=$parameters +vdd=1.8]
}

proc modelError {parameters} {
    global model sequencer root
    set image [compile soko_model_tb [list $model $sequencer [file join $root model model_tb.sv]]]
    if {[catch {exec vvp -n $image +soko_params=$parameters +vdd=1.8 2>@1} message]} {
        return $message
    }
    return "no error, printed: $message"
}

test model-frequency "model clock at code 8 from the half period" -body {
    set result [modelFigures $caseFile]
    expr {[relative [dict get $result freq_mhz] [expr {1e-6 / (2.0 * $caseHalf)}]] < 3e-4}
} -result 1

test model-early-turn "a negative turn time shortens the half period" -setup {
    set early [file join $work model_params_early.txt]
    set channel [open $early w]
    puts $channel [string map {"turn_time 7e-09" "turn_time -5e-09"} [read [set input [open $caseFile]]]]
    close $input
    close $channel
} -body {
    set result [modelFigures $early]
    expr {[relative [dict get $result freq_mhz] [expr {1e-6 / (2.0 * ($caseHalf - 12e-9))}]] < 3e-4}
} -result 1

test model-triangle "peak-to-peak 2 G V_turn, rising while CLK is high" -body {
    set result [modelFigures $caseFile]
    list [expr {abs([dict get $result vpp_mv] - 2e3 * 1.1 * $caseTurn) < 0.1}] [dict get $result phase_sign]
} -result {1 1}

test model-phase-inverted "a comparator of the other polarity gives the other phase" -setup {
    set inverted [file join $work model_params_inverted.txt]
    set channel [open $inverted w]
    puts $channel [string map {"comparator_polarity 1" "comparator_polarity -1"} [read [set input [open $caseFile]]]]
    close $input
    close $channel
} -body {
    dict get [modelFigures $inverted] phase_sign
} -result -1

test model-wake "bias settling, a half period and four periods to the fifth rising edge" -body {
    set result [modelFigures $caseFile]
    expr {abs([dict get $result wake_us] - 1e6 * (4e-7 + 9.0 * $caseHalf + 2e-9)) < 2e-4}
} -result 1

test model-default-set "without +soko_params the model reads the tt set beside its source" -body {
    global model sequencer root
    set image [compile soko_model_tb [list $model $sequencer [file join $root model model_tb.sv]]]
    set plain [simulate $image [list +vdd=1.8]]
    set given [simulate $image [list +soko_params=[file join $root model params_tt.txt] +vdd=1.8]]
    list [expr {[dict get $plain freq_mhz] == [dict get $given freq_mhz]}] \
        [expr {[dict get $plain freq_mhz] != [dict get [modelFigures $caseFile] freq_mhz]}]
} -result {1 1}

test model-garbled "a value that is not a number stops the model" -body {
    modelError [file join $cases model_params_garbled.txt]
} -match glob -result "*value '7e-9ns' of turn_time is not a number*"

test model-missing "a parameter left out stops the model" -body {
    modelError [file join $cases model_params_missing.txt]
} -match glob -result "*no value for turn_time*"

test model-unknown "an unknown name stops the model" -body {
    modelError [file join $cases model_params_unknown.txt]
} -match glob -result "*unknown parameter turn_delay*"

test model-no-file "a parameter file that is not there stops the model" -body {
    modelError [file join $cases model_params_none.txt]
} -match glob -result "*cannot open parameter file*model_params_none.txt*"

file delete -force $work
cleanupTests
