# Clock figures from sampled waveforms: edges, pulses, release and averages

source [file join [file dirname [info script]] wave.tcl]

namespace eval clock {}

# Full-swing edges: a rising edge counts only once the signal has been below 10 % of the swing
# since the previous rising edge and then reaches 90 %; it is dated at its 50 % crossing. Falling
# edges are the mirror image. Runt pulses and glitches are therefore never counted as edges.
proc clock::edges {times values swing} {
    set low [expr {0.1 * $swing}]
    set middle [expr {0.5 * $swing}]
    set high [expr {0.9 * $swing}]

    set rises {}
    set falls {}
    set state unknown
    set pending {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    if {$previousValue <= $low} {
        set state low
    } elseif {$previousValue >= $high} {
        set state high
    }
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previousValue < $middle && $value >= $middle} {
            set fraction [expr {($middle - $previousValue) / double($value - $previousValue)}]
            set pending [list rise [expr {$previousTime + $fraction * ($time - $previousTime)}]]
        } elseif {$previousValue > $middle && $value <= $middle} {
            set fraction [expr {($middle - $previousValue) / double($value - $previousValue)}]
            set pending [list fall [expr {$previousTime + $fraction * ($time - $previousTime)}]]
        }
        if {$value >= $high && $state ne "high"} {
            if {$state eq "low" && [lindex $pending 0] eq "rise"} {
                lappend rises [lindex $pending 1]
            }
            set state high
        } elseif {$value <= $low && $state ne "low"} {
            if {$state eq "high" && [lindex $pending 0] eq "fall"} {
                lappend falls [lindex $pending 1]
            }
            set state low
        }
        set previousTime $time
        set previousValue $value
    }
    return [list $rises $falls]
}

# Mean period of the rising edges that fall inside [from, to]
proc clock::period {rises from to} {
    set inside {}
    foreach edge $rises {
        if {$edge >= $from && $edge <= $to} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < 3} {
        error "clock: fewer than three rising edges between $from and $to"
    }
    return [expr {([lindex $inside end] - [lindex $inside 0]) / double([llength $inside] - 1)}]
}

# High time over period, averaged over the whole periods that start inside [from, to]
proc clock::duty {rises falls from to} {
    set highTime 0.0
    set total 0.0
    set periods 0
    foreach start [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        if {$start < $from || $next > $to} {
            continue
        }
        set fall {}
        foreach edge $falls {
            if {$edge > $start && $edge < $next} {
                set fall $edge
                break
            }
        }
        if {$fall eq ""} {
            error "clock: no falling edge between rising edges at $start and $next"
        }
        set highTime [expr {$highTime + $fall - $start}]
        set total [expr {$total + $next - $start}]
        incr periods
    }
    if {$periods < 1} {
        error "clock: no whole period between $from and $to"
    }
    return [expr {$highTime / $total}]
}

# Every high and low pulse from the first rising edge on, as a list of widths; the last
# rising or falling edge ends the list, so a pulse still open at the end is not counted
proc clock::pulses {rises falls} {
    set edges {}
    foreach edge $rises {
        lappend edges [list $edge rise]
    }
    foreach edge $falls {
        lappend edges [list $edge fall]
    }
    set edges [lsort -real -index 0 $edges]
    while {[llength $edges] && [lindex $edges 0 1] ne "rise"} {
        set edges [lrange $edges 1 end]
    }
    set widths {}
    foreach this [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        if {[lindex $this 1] eq [lindex $next 1]} {
            error "clock: two [lindex $this 1] edges in a row at [lindex $this 0] and [lindex $next 0]"
        }
        lappend widths [expr {[lindex $next 0] - [lindex $this 0]}]
    }
    return $widths
}

# Mean of a sampled signal between two times, by the trapezoid rule
proc clock::mean {times values from to} {
    if {$to <= $from} {
        error "clock: empty averaging window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "clock: averaging window $from to $to lies outside the waveform"
    }
    set area 0.0
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set start [expr {max($previousTime, $from)}]
        set stop [expr {min($time, $to)}]
        if {$stop > $start && $time > $previousTime} {
            set slope [expr {($value - $previousValue) / ($time - $previousTime)}]
            set valueStart [expr {$previousValue + $slope * ($start - $previousTime)}]
            set valueStop [expr {$previousValue + $slope * ($stop - $previousTime)}]
            set area [expr {$area + 0.5 * ($valueStart + $valueStop) * ($stop - $start)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return [expr {$area / ($to - $from)}]
}

# Reads a wrdata file and checks that the named columns are there
proc clock::load {path columns} {
    set data [wave::read $path]
    foreach column $columns {
        if {![dict exists $data $column]} {
            error "clock: $path has no column $column (has [dict keys $data])"
        }
    }
    return $data
}

# Supply voltage of the run, from signoff's environment or the command line
proc clock::supply {arguments} {
    global env
    if {[llength $arguments] >= 2} {
        set vdd [lindex $arguments 1]
    } elseif {[info exists env(SIGNOFF_VDD)]} {
        set vdd $env(SIGNOFF_VDD)
    } else {
        error "clock: no supply voltage (SIGNOFF_VDD or a second argument)"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "clock: bad supply voltage '$vdd'"
    }
    return $vdd
}

# Waveform file of the run: the first argument, else the named file in $SIGNOFF_DIR
proc clock::wavefile {arguments name} {
    global env
    if {[llength $arguments] >= 1} {
        return [lindex $arguments 0]
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        error "clock: no waveform file given and SIGNOFF_DIR is not set"
    }
    return [file join $env(SIGNOFF_DIR) $name]
}

# Settled frequency in MHz of a clock column in a wrdata file, over the given number of periods
# after skipping the first rising edges
proc clock::settledFrequency {path column vdd skip periods} {
    set data [clock::load $path [list time $column]]
    lassign [clock::edges [dict get $data time] [dict get $data $column] $vdd] rises
    set settled [lrange $rises $skip end]
    if {[llength $settled] < $periods + 1} {
        error "[file tail $path] has [llength $rises] full-swing rising edges, fewer than\
            [expr {$skip + $periods + 1}]"
    }
    set period [clock::period $settled [lindex $settled 0] [lindex $settled end]]
    return [expr {1e-6 / $period}]
}
