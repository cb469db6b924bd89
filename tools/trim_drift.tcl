#!/usr/bin/env tclsh
# Trim drift bench: the production trim at 27 C and 1.8 V, then the kept code over temperature and supply
#   run by signoff as a command bench, from the project's root

set tools [file dirname [file normalize [info script]]]
source [file join $tools trim_bench.tcl]

namespace eval trim_drift {
    # temperature and supply of the trim, then of each drift point
    variable trim {27 1.8}
    variable drifts {
        -40 1.8
        125 1.8
        27  1.62
        27  1.98
    }

    # The drift points are run for a part no more than 10 % below its trimmed frequency.
    variable margin 0.9
}

# Largest distance from the target in % over a list of frequencies
proc trim_drift::worst_pct {frequencies} {
    if {[llength $frequencies] == 0} {
        error "no frequency to judge"
    }
    set worst {}
    foreach frequency $frequencies {
        trim_search::check_frequency $frequency "frequency"
        set error [trim_search::error_pct $frequency]
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }
    }
    return $worst
}

proc trim_drift::main {} {
    variable trim
    variable drifts
    variable margin
    set folder [core_level::environment SIGNOFF_DIR]

    lassign $trim trimTemp trimVdd
    set production [trim_bench::production $folder $trimTemp $trimVdd]
    set code [dict get $production code]
    set trimmed [dict get $production measured $code]

    # drift points at the kept code, one ngspice process a temperature
    set results [list [list $trimTemp $trimVdd $trimmed]]
    set temps {}
    foreach {temp vdd} $drifts {
        if {$temp ni $temps} {
            lappend temps $temp
        }
    }
    foreach temp $temps {
        set points {}
        set names {}
        foreach {pointTemp vdd} $drifts {
            if {$pointTemp == $temp} {
                set name [core_level::point_name $temp $vdd 10 $code]
                lappend points $name [dict create trim_code $code vdd $vdd iref_ua 10]
                lappend names $vdd $name
            }
        }
        set tag [string map {- m} drift_$temp]
        set measured [core_level::simulate $folder $tag $temp $points [expr {$margin * $trimmed}]]
        foreach {vdd name} $names {
            lappend results [list $temp $vdd [dict get $measured $name]]
        }
    }

    foreach result $results {
        lassign $result temp vdd frequency
        puts [core_level::point_line $temp $vdd 10 $frequency]
    }
    puts [format "worst_pct = %.3f" [worst_pct [lmap result $results {lindex $result 2}]]]
    puts "code = $code"
    puts [format "error_pct = %.3f" [dict get $production error_pct]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim_drift::main} message]} {
        puts stderr "trim_drift: $message"
        exit 1
    }
}
