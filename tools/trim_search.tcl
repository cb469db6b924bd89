#!/usr/bin/env tclsh
# Trim search: nearest code from the measured law, and the nearest of the measured codes
#   tclsh tools/trim_search.tcl ?-aim MHZ? predict LAWFILE F8_MHZ
#   tclsh tools/trim_search.tcl ?-aim MHZ? keep CODE=F_MHZ ...

namespace eval trim_search {
    variable target 2.0

    # A trimmed part is aimed this much above the target, so that its drift over -40 and 125 C
    # (1.8 V) and 1.62 and 1.98 V (27 C) is centred on 2.00 MHz. The value is 1/(1 + middle),
    # where middle is the centre of the band that those points span about f(27 C, 1.8 V) at all
    # three process corners together. The tempco bench at TRIM = 8 (drawn core extracted, the
    # corners' process and R and C) gave +0.386 % at ff, 1.62 V as the top of the band and
    # -2.226 % at ss, 125 C as its bottom, so middle = -0.920 %. Taken corner by corner, the
    # middles are -0.768 % (tt), -0.949 % (ss) and -0.596 % (ff).
    variable centring 1.009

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

# Frequency that the production trim aims at
proc trim_search::aim {} {
    variable target
    variable centring
    expr {$target * $centring}
}

# Code whose predicted f(8)·ratio lies nearest the aim
proc trim_search::predict {law f8 aim} {
    variable tie
    check_frequency $f8 "measured f(8)"
    check_frequency $aim "aim"
    set best {}
    foreach code [lsort -integer [dict keys $law]] {
        set distance [expr {abs($f8 * [dict get $law $code] - $aim)}]
        if {$best eq "" || $distance < [lindex $best 1] - $tie * $aim} {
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

# Nearest of the measured codes to the aim, given as a dict code -> MHz: returns the code and its
# distance from the target in %
proc trim_search::keep {measured aim} {
    variable target
    variable tie
    check_frequency $aim "aim"
    if {[dict size $measured] == 0} {
        error "no measured code"
    }
    set best {}
    foreach code [lsort -integer [dict keys $measured]] {
        set frequency [dict get $measured $code]
        check_frequency $frequency "measured f($code)"
        set distance [expr {abs($frequency - $aim)}]
        if {$best eq "" || $distance < [lindex $best 1] - $tie * $aim} {
            set best [list $code $distance]
        }
    }
    set code [lindex $best 0]
    return [list $code [error_pct [dict get $measured $code]]]
}

# Distance of a frequency from the target in %
proc trim_search::error_pct {frequency} {
    variable target
    expr {100.0 * abs($frequency - $target) / $target}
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
    set usage "usage: trim_search.tcl ?-aim MHZ? predict LAWFILE F8_MHZ | ?-aim MHZ? keep CODE=F_MHZ ..."
    set aim [aim]
    if {[lindex $arguments 0] eq "-aim"} {
        set aim [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    switch -- [lindex $arguments 0] {
        predict {
            if {[llength $arguments] != 3} {
                error $usage
            }
            set code [predict [read_law [lindex $arguments 1]] [lindex $arguments 2] $aim]
            puts "code = $code"
            puts "measure = [neighbours $code]"
        }
        keep {
            lassign [keep [parse_measured [lrange $arguments 1 end]] $aim] code error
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
