#!/usr/bin/env tclsh
# Period jitter estimate from the spectra of the noise deck (benches/noise.sp)
#   tclsh tools/jitter.tcl ?SPECTRA PERIOD_NS?   (default: $SIGNOFF_DIR/noise.txt, period_ns of $SIGNOFF_DIR/run.log)

namespace eval jitter {
    variable columns {frequency threshold sink both}

    # Noise below 100 kHz is left out as frequency wander.
    variable low 1e5
    variable high 1e9
}

proc jitter::isNumber {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

# Spectra as a dict of column name -> list of values
proc jitter::spectra {path} {
    variable columns
    variable low
    variable high
    if {![file readable $path]} {
        error "jitter: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # header
    set row 0
    set names {}
    foreach line $lines {
        incr row
        if {[string trim $line] eq "" || [string match #* [string trimleft $line]]} {
            continue
        }
        set names [regexp -all -inline {\S+} $line]
        break
    }
    foreach column $columns {
        if {$column ni $names} {
            error "jitter: $path has no column $column (has $names)"
        }
    }

    # rows
    set data {}
    foreach line [lrange $lines $row end] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "jitter: $path line $row has [llength $values] fields, expected [llength $names]"
        }
        foreach name $names value $values {
            if {![isNumber $value]} {
                error "jitter: $path line $row: '$value' is not a number"
            }
            if {$name in $columns} {
                dict lappend data $name $value
            }
        }
    }

    # frequency grid and band
    set frequencies [expr {[dict size $data] ? [dict get $data frequency] : {}}]
    if {[llength $frequencies] < 2} {
        error "jitter: $path holds fewer than two frequencies"
    }
    set previous {}
    foreach frequency $frequencies {
        if {$previous ne "" && $frequency <= $previous} {
            error "jitter: $path frequency $frequency Hz is not above the one before ($previous Hz)"
        }
        set previous $frequency
    }
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {abs($first / $low - 1) > 1e-6 || abs($last / $high - 1) > 1e-6} {
        error [format "jitter: %s covers %g to %g Hz, not %g to %g Hz" $path $first $last $low $high]
    }

    # A power spectrum below zero is a device model fault, not noise.
    foreach column [lrange $columns 1 end] {
        foreach frequency $frequencies value [dict get $data $column] {
            if {$value < 0} {
                error "jitter: $path $column is negative ($value) at $frequency Hz"
            }
        }
    }
    return $data
}

# Period in ns from the period_ns line of a run log
proc jitter::logPeriod {path} {
    if {![file readable $path]} {
        error "jitter: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set matches [regexp -all -inline -line {^period_ns\s*=\s*(\S+)\s*$} $text]
    if {[llength $matches] == 0} {
        error "jitter: $path has no period_ns line"
    }
    if {[llength $matches] > 2} {
        error "jitter: $path has [expr {[llength $matches] / 2}] period_ns lines"
    }
    return [lindex $matches 1]
}

# Trapezoidal integral over the frequency grid, as integ() in ngspice
proc jitter::integrate {frequencies values} {
    set sum 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($f1 - $f0) * ($v0 + $v1)}]
    }
    return $sum
}

# Threshold, sink and total period error in ppm and the period jitter in ps
proc jitter::figures {data period} {
    if {![isNumber $period] || $period <= 0} {
        error "jitter: bad period '$period' ns"
    }
    set pi [expr {acos(-1)}]

    # weights
    # A period spans three turns, the middle one counted twice, so the threshold noise is seen
    # through cos^4(pi f T / 2). The sink current is averaged over the period, so it is seen through
    # sinc^2(f T), and the cross term through the product of the two. Above ten times the
    # frequency the grid no longer resolves the weights, so their averages are used.
    set threshold {}
    set sink {}
    set total {}
    foreach frequency [dict get $data frequency] thresholdValue [dict get $data threshold] \
            sinkValue [dict get $data sink] bothValue [dict get $data both] {
        set angle [expr {$pi * $frequency * $period * 1e-9}]
        if {$angle < 10 * $pi} {
            set sampled [expr {cos($angle / 2) ** 4}]
            set averaged [expr {(sin($angle) / $angle) ** 2}]
            set crossed [expr {cos($angle / 2) ** 2 * sin($angle) / $angle}]
        } else {
            set sampled 0.375
            set averaged [expr {1 / (2 * $angle ** 2)}]
            set crossed 0.0
        }
        set cross [expr {$bothValue - $thresholdValue - $sinkValue}]
        lappend threshold [expr {$thresholdValue * $sampled}]
        lappend sink [expr {$sinkValue * $averaged}]
        lappend total [expr {$thresholdValue * $sampled + $sinkValue * $averaged + $cross * $crossed}]
    }

    # shares
    set frequencies [dict get $data frequency]
    set thresholdSum [integrate $frequencies $threshold]
    set sinkSum [integrate $frequencies $sink]
    set totalSum [integrate $frequencies $total]
    if {$totalSum < 0} {
        error "jitter: the weighted total is negative ($totalSum), so the cross term exceeds its parts"
    }
    set periodPpm [expr {1e6 * sqrt($totalSum)}]
    dict create \
        threshold_ppm [expr {1e6 * sqrt($thresholdSum)}] \
        sink_ppm [expr {1e6 * sqrt($sinkSum)}] \
        period_ppm $periodPpm \
        period_jitter_ps [expr {$periodPpm * $period * 1e-3}]
}

proc jitter::main {arguments} {
    global env
    if {[llength $arguments] == 2} {
        lassign $arguments spectra period
    } elseif {[llength $arguments] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set spectra [file join $env(SIGNOFF_DIR) noise.txt]
        set period [logPeriod [file join $env(SIGNOFF_DIR) run.log]]
    } elseif {[llength $arguments] == 0} {
        error "jitter: no spectra given and SIGNOFF_DIR is not set"
    } else {
        error "jitter: expected SPECTRA PERIOD_NS or no arguments, got [llength $arguments]"
    }
    dict for {name value} [figures [spectra $spectra] $period] {
        puts [format "%s = %.6g" $name $value]
    }
}

# The datasheet script sources the procs alone.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {jitter::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
