# Piecewise-linear waveforms shared by the case generators

# Square wave: low until start, then (high, low) widths in turn, with edges of the given width
proc square {start widths end} {
    global vdd edge
    set points [list 0 0]
    set time $start
    set level 0
    foreach width $widths {
        set next [expr {$level ? 0 : $vdd}]
        lappend points [expr {$time - $edge / 2}] $level [expr {$time + $edge / 2}] $next
        set level $next
        set time [expr {$time + $width}]
    }
    lappend points $end $level
    return $points
}

# Value of a piecewise-linear list at time t
proc pwl {points time} {
    set previousTime [lindex $points 0]
    set previousValue [lindex $points 1]
    foreach {pointTime value} [lrange $points 2 end] {
        if {$time <= $pointTime} {
            if {$pointTime == $previousTime} {
                return $value
            }
            return [expr {$previousValue + ($value - $previousValue) * ($time - $previousTime) / ($pointTime - $previousTime)}]
        }
        set previousTime $pointTime
        set previousValue $value
    }
    return $previousValue
}
