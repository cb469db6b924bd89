# Reader for ngspice wrdata files (wr_singlescale, wr_vecnames)

namespace eval wave {}

# Returns a dict of column name -> list of values. The first column is time.
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "wave: $path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "wave: $path has no header of vector names"
    }
    foreach name $names {
        dict set data $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "wave: $path line $row has [llength $values] fields, expected [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "wave: $path line $row: '$value' is not a number"
            }
            dict lappend data $name $value
        }
    }
    return $data
}

# Times at which the signal crosses level in the given direction (rise or fall),
# interpolated linearly between samples
proc wave::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "wave: direction must be rise or fall, not $direction"
    }
    set result {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previousValue < $level && $value >= $level}]
        } else {
            set crossed [expr {$previousValue > $level && $value <= $level}]
        }
        if {$crossed} {
            set fraction [expr {($level - $previousValue) / double($value - $previousValue)}]
            lappend result [expr {$previousTime + $fraction * ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $result
}
