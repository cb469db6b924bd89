# Event figures for power-up, bias-loss and enable-return runs

source [file join [file dirname [info script]] clock.tcl]

namespace eval events {}

# Pulses that cross the middle of the swing without being full-swing edges
proc events::glitches {times values swing} {
    set middle [expr {0.5 * $swing}]
    lassign [clock::edges $times $values $swing] rises falls
    set crossings [llength [wave::crossings $times $values $middle rise]]
    return [expr {max(0, $crossings - [llength $rises])}]
}

# Widths of the low pulses, each from a falling edge to the next rising edge
proc events::lowPulses {rises falls} {
    set widths {}
    foreach fall $falls {
        foreach rise $rises {
            if {$rise > $fall} {
                lappend widths [expr {$rise - $fall}]
                break
            }
        }
    }
    return $widths
}

# Sampled value at a time, interpolated
proc events::levelAt {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "events: time $time lies outside the waveform"
    }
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
    return $previousValue
}

# Edges of a list that lie inside [from, to]
proc events::between {edges from to} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend inside $edge
        }
    }
    return $inside
}

# Prints figures as name = value and turns any error into a failed exit
proc events::run {script body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
}
