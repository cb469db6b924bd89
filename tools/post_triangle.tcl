#!/usr/bin/env tclsh
# Triangle amplitude, slope linearity and phase against CLK_RAW

source [file join [file dirname [info script]] wave.tcl]

namespace eval triangle {
    variable skippedEdges 4
    variable linearTolerance 0.02
}

# Column of a wrdata file by node name, written as NAME or v(NAME), inside an instance or not
proc triangle::column {data name} {
    foreach key [dict keys $data] {
        set bare [string tolower $key]
        regexp {^v\((.*)\)$} $bare -> bare
        regexp {\.([^.]*)$} $bare -> bare
        if {$bare eq [string tolower $name]} {
            return [dict get $data $key]
        }
    }
    error "no column for $name"
}

# Clock edges at the middle of the clock's own swing, as {time rise|fall} in time order
proc triangle::clockEdges {times clock} {
    set sorted [lsort -real $clock]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    if {$high - $low <= 0} {
        error "CLK_RAW does not switch"
    }
    set middle [expr {0.5 * ($low + $high)}]

    set edges {}
    foreach time [wave::crossings $times $clock $middle rise] {
        lappend edges [list $time rise]
    }
    foreach time [wave::crossings $times $clock $middle fall] {
        lappend edges [list $time fall]
    }
    set edges [lsort -real -index 0 $edges]

    foreach previous [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        if {[lindex $previous 1] eq [lindex $next 1]} {
            error "CLK_RAW edges do not alternate near [lindex $next 0] s"
        }
    }
    return $edges
}

# Least-squares line through the samples, as {timeMean valueMean gradient}. Each sample is
# weighted by the time it stands for, because the simulator's time steps are not uniform.
proc triangle::lineFit {times values} {
    set count [llength $times]
    set weights {}
    for {set i 0} {$i < $count} {incr i} {
        set before [lindex $times [expr {$i > 0 ? $i - 1 : $i}]]
        set after [lindex $times [expr {$i < $count - 1 ? $i + 1 : $i}]]
        lappend weights [expr {0.5 * ($after - $before)}]
    }

    set weightSum 0.0
    set timeSum 0.0
    set valueSum 0.0
    foreach time $times value $values weight $weights {
        set weightSum [expr {$weightSum + $weight}]
        set timeSum [expr {$timeSum + $weight * $time}]
        set valueSum [expr {$valueSum + $weight * $value}]
    }
    if {$weightSum <= 0} {
        error "slope window spans no time"
    }
    set timeMean [expr {$timeSum / $weightSum}]
    set valueMean [expr {$valueSum / $weightSum}]

    set covariance 0.0
    set variance 0.0
    foreach time $times value $values weight $weights {
        set dt [expr {$time - $timeMean}]
        set covariance [expr {$covariance + $weight * $dt * ($value - $valueMean)}]
        set variance [expr {$variance + $weight * $dt * $dt}]
    }
    return [list $timeMean $valueMean [expr {$covariance / $variance}]]
}

# Largest distance of the samples from a line
proc triangle::lineDeviation {times values line} {
    lassign $line timeMean valueMean gradient
    set worst 0.0
    foreach time $times value $values {
        set fitted [expr {$valueMean + $gradient * ($time - $timeMean)}]
        set worst [expr {max($worst, abs($value - $fitted))}]
    }
    return $worst
}

# Linear range of one slope: the span of the difference, as a share of the slope's own span,
# over which it stays within tolerance of the line. The range grows from the sample nearest the
# slope's middle value in both directions and stops at the first sample beyond the tolerance,
# so it is contiguous. Each end is interpolated to where the distance reaches the tolerance.
proc triangle::linearRange {times values line tolerance} {
    lassign $line timeMean valueMean gradient
    set deviations {}
    foreach time $times value $values {
        lappend deviations [expr {abs($value - $valueMean - $gradient * ($time - $timeMean))}]
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set span [expr {$high - $low}]
    set middle [expr {0.5 * ($low + $high)}]

    set centre 0
    set index 0
    foreach value $values {
        if {abs($value - $middle) < abs([lindex $values $centre] - $middle)} {
            set centre $index
        }
        incr index
    }
    if {[lindex $deviations $centre] > $tolerance} {
        return 0.0
    }

    set ends {}
    foreach direction {-1 1} {
        set index $centre
        set end [lindex $values $index]
        while {1} {
            set next [expr {$index + $direction}]
            if {$next < 0 || $next >= [llength $values]} {
                break
            }
            set inside [lindex $deviations $index]
            set outside [lindex $deviations $next]
            if {$outside > $tolerance} {
                set fraction [expr {($tolerance - $inside) / ($outside - $inside)}]
                set from [lindex $values $index]
                set end [expr {$from + $fraction * ([lindex $values $next] - $from)}]
                break
            }
            set index $next
            set end [lindex $values $index]
        }
        lappend ends $end
    }
    lassign $ends first last
    return [expr {100.0 * abs($last - $first) / $span}]
}

# One slope of the triangle for each whole clock phase in the file. The turning points are the
# extremes of the difference within the phase widened by a quarter on each side, because the
# triangle turns a few nanoseconds after the clock edge.
proc triangle::slopes {times difference edges} {
    set first [lindex $times 0]
    set last [lindex $times end]
    set result {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        lassign $start from clockEdge
        set to [lindex $stop 0]
        set margin [expr {0.25 * ($to - $from)}]
        if {$from - $margin < $first || $to + $margin > $last} {
            continue
        }

        set lowIndex -1
        set highIndex -1
        set index 0
        foreach time $times value $difference {
            if {$time >= $from - $margin && $time <= $to + $margin} {
                if {$lowIndex < 0 || $value < [lindex $difference $lowIndex]} {
                    set lowIndex $index
                }
                if {$highIndex < 0 || $value > [lindex $difference $highIndex]} {
                    set highIndex $index
                }
            }
            incr index
        }
        set rising [expr {$lowIndex < $highIndex}]
        set clockHigh [expr {$clockEdge eq "rise"}]
        lappend result [dict create \
                start [expr {min($lowIndex, $highIndex)}] \
                end [expr {max($lowIndex, $highIndex)}] \
                low [lindex $difference $lowIndex] \
                high [lindex $difference $highIndex] \
                sign [expr {$rising == $clockHigh ? 1 : -1}] \
                at $from]
    }
    return $result
}

# Figures from the columns time, TRIP, TRIN and CLK_RAW
proc triangle::measure {data} {
    variable linearTolerance
    set times [dict get $data [lindex [dict keys $data] 0]]
    set difference {}
    foreach positive [column $data trip] negative [column $data trin] {
        lappend difference [expr {$positive - $negative}]
    }
    set edges [clockEdges $times [column $data clk_raw]]

    # The first ramp starts from the preset rather than from a turning point, so the first two
    # periods of CLK_RAW are left out.
    set edges [lrange $edges $triangle::skippedEdges end]
    set slopes [slopes $times $difference $edges]
    if {[llength $slopes] < 4} {
        error "fewer than four whole slopes ([llength $slopes])"
    }

    set smallest {}
    set worst 0.0
    set narrowest {}
    set signs {}
    foreach slope $slopes {
        dict with slope {}
        set span [expr {$high - $low}]
        if {$span <= 0} {
            error "flat slope at $at s"
        }
        set smallest [expr {$smallest eq "" ? $span : min($smallest, $span)}]
        lappend signs $sign

        # Window from 10 % to 90 % of the slope's own span
        set bottom [expr {$low + 0.1 * $span}]
        set top [expr {$low + 0.9 * $span}]
        set windowTimes {}
        set windowValues {}
        foreach time [lrange $times $start $end] value [lrange $difference $start $end] {
            if {$value >= $bottom && $value <= $top} {
                lappend windowTimes $time
                lappend windowValues $value
            }
        }
        if {[llength $windowTimes] < 5} {
            error "slope at $at s has fewer than five samples in its window"
        }
        set line [lineFit $windowTimes $windowValues]
        set deviation [expr {100.0 * [lineDeviation $windowTimes $windowValues $line] / $span}]
        set worst [expr {max($worst, $deviation)}]

        # Linear range, where the modulator's gain holds. Over each slope it is the span of
        # TRIP - TRIN, in % of the slope's peak-to-peak, that lies contiguously around the middle
        # within 2 % of that peak-to-peak of the line fitted over the central 80 %. The worst
        # slope's range is printed and gates nothing.
        set range [linearRange [lrange $times $start $end] [lrange $difference $start $end] \
                $line [expr {$linearTolerance * $span}]]
        set narrowest [expr {$narrowest eq "" ? $range : min($narrowest, $range)}]
    }

    if {[lsearch -exact -not $signs 1] < 0} {
        set phase 1
    } elseif {[lsearch -exact -not $signs -1] < 0} {
        set phase -1
    } else {
        error "triangle direction against CLK_RAW changes between slopes ($signs)"
    }
    return [dict create vpp_mv [expr {1000.0 * $smallest}] nonlin_pct $worst \
            linear_range_pct $narrowest phase_sign $phase]
}

proc triangle::main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: tclsh tools/post_triangle.tcl ?WAVEFILE?"
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) triangle.txt]
    } else {
        error "SIGNOFF_DIR is not set and no wave file was given"
    }

    set figures [measure [wave::read $path]]
    puts [format "vpp_mv = %.2f" [dict get $figures vpp_mv]]
    puts [format "nonlin_pct = %.4f" [dict get $figures nonlin_pct]]
    puts [format "linear_range_pct = %.2f" [dict get $figures linear_range_pct]]
    puts [format "phase_sign = %d" [dict get $figures phase_sign]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {triangle::main $argv} message]} {
        puts stderr "post_triangle: $message"
        exit 1
    }
}
