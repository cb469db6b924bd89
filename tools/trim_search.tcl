#!/usr/bin/env tclsh
# Trim search: nearest code from the measured law, and the nearest of the measured codes
#   tclsh tools/trim_search.tcl predict LAWFILE F8_MHZ
#   tclsh tools/trim_search.tcl keep CODE=F_MHZ ...

namespace eval trim_search {
    variable target 2.0
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # Distances closer than this share of the target count as a tie, and the lower code wins.
    variable tie 1e-9
}

# Ratios f(code)/f(8) from a law file, one "code ratio" line a code, # comments allowed
proc trim_search::read_law {path} {
    variable codes
    if {![file readable $path]} {
        error "cannot read the trim law $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set law {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "trim law $path line $number: expected a code and a ratio, got '$line'"
        }
        lassign $fields code ratio
        if {$code ni $codes} {
            error "trim law $path line $number: '$code' is not a code from 0 to 15"
        }
        if {[dict exists $law $code]} {
            error "trim law $path line $number: code $code given twice"
        }
        if {![string is double -strict $ratio] || $ratio <= 0} {
            error "trim law $path line $number: '$ratio' is not a positive ratio"
        }
        dict set law $code $ratio
    }

    foreach code $codes {
        if {![dict exists $law $code]} {
            error "trim law $path has no code $code"
        }
    }
    if {abs([dict get $law 8] - 1.0) > 1e-6} {
        error "trim law $path gives [dict get $law 8] at code 8, not 1"
    }
    foreach lower [lrange $codes 0 end-1] upper [lrange $codes 1 end] {
        if {[dict get $law $upper] <= [dict get $law $lower]} {
            error "trim law $path does not rise from code $lower to code $upper"
        }
    }
    return $law
}

proc trim_search::check_frequency {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what '$value' is not a positive frequency in MHz"
    }
}

# Code whose predicted f(8)·ratio lies nearest the target
proc trim_search::predict {law f8} {
    variable target
    variable tie
    check_frequency $f8 "measured f(8)"
    set best {}
    foreach code [lsort -integer [dict keys $law]] {
        set distance [expr {abs($f8 * [dict get $law $code] - $target)}]
        if {$best eq "" || $distance < [lindex $best 1] - $tie * $target} {
            set best [list $code $distance]
        }
    }
    return [lindex $best 0]
}

# The code and its neighbours inside 0 to 15
proc trim_search::neighbours {code} {
    variable codes
    if {$code ni $codes} {
        error "'$code' is not a code from 0 to 15"
    }
    set result {}
    foreach candidate [list [expr {$code - 1}] $code [expr {$code + 1}]] {
        if {$candidate in $codes} {
            lappend result $candidate
        }
    }
    return $result
}

# Nearest of the measured codes, given as a dict code -> MHz: returns the code and its error in %
proc trim_search::keep {measured} {
    variable codes
    variable target
    variable tie
    if {[dict size $measured] == 0} {
        error "no measured code"
    }
    set best {}
    foreach code [lsort -integer [dict keys $measured]] {
        set frequency [dict get $measured $code]
        check_frequency $frequency "measured f($code)"
        set distance [expr {abs($frequency - $target)}]
        if {$best eq "" || $distance < [lindex $best 1] - $tie * $target} {
            set best [list $code $distance]
        }
    }
    lassign $best code distance
    return [list $code [expr {100.0 * $distance / $target}]]
}

# Measured codes from CODE=F_MHZ words; a code given twice is an error
proc trim_search::parse_measured {words} {
    variable codes
    set measured {}
    foreach word $words {
        if {![regexp {^([^=]*)=(.*)$} $word -> code frequency]} {
            error "'$word' is not CODE=F_MHZ"
        }
        if {$code ni $codes} {
            error "'$code' is not a code from 0 to 15"
        }
        if {[dict exists $measured $code]} {
            error "code $code measured twice"
        }
        dict set measured $code $frequency
    }
    return $measured
}

proc trim_search::main {arguments} {
    set usage "usage: trim_search.tcl predict LAWFILE F8_MHZ | keep CODE=F_MHZ ..."
    switch -- [lindex $arguments 0] {
        predict {
            if {[llength $arguments] != 3} {
                error $usage
            }
            set code [predict [read_law [lindex $arguments 1]] [lindex $arguments 2]]
            puts "code = $code"
            puts "measure = [neighbours $code]"
        }
        keep {
            lassign [keep [parse_measured [lrange $arguments 1 end]]] code error
            puts "code = $code"
            puts [format "error_pct = %.3f" $error]
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim_search::main $argv} message]} {
        puts stderr "trim_search: $message"
        exit 1
    }
}
