#!/usr/bin/env tclsh
# Tempco bench: core-level CLK_RAW frequency at TRIM = 8 over temperature, supply and reference
#   run by signoff as a command bench, from the project's root

set tools [file dirname [file normalize [info script]]]
source [file join $tools core_level.tcl]

namespace eval tempco {
    # temperature, supply and reference current of each point, one ngspice process a temperature
    variable points {
        -40 1.8  10
        0   1.8  10
        27  1.8  10
        27  1.62 10
        27  1.98 10
        27  1.8  8
        27  1.8  12
        85  1.8  10
        125 1.8  10
    }

    # TRIM = 8 runs at no less than this many MHz anywhere in the sweep at the process corners,
    # about 7 % below ss with high R and C at 125 C.
    variable floor 1.4
}

# Frequency at one point from a dict {temp vdd iref} -> MHz
proc tempco::at {frequencies temp vdd iref} {
    foreach key [dict keys $frequencies] {
        lassign $key keyTemp keyVdd keyIref
        if {$keyTemp == $temp && $keyVdd == $vdd && $keyIref == $iref} {
            set value [dict get $frequencies $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "the frequency '$value' at $temp C, $vdd V, $iref uA is not a positive number"
            }
            return $value
        }
    }
    error "no point at $temp C, $vdd V, $iref uA"
}

# Figures in % from the points. supply_pct is f(1.98 V) - f(1.62 V) and iref_pct is
# f(8 uA) - f(12 uA), both over f(27 C), so a clock that speeds up with the supply, or slows down
# as IREF rises, reads positive. drift_middle_pct is the middle of the band that -40 and 125 C
# and 1.62 and 1.98 V span about f(27 C), from which the trim's centring factor is taken.
proc tempco::figures {frequencies} {
    set nominal [at $frequencies 27 1.8 10]
    set cold [at $frequencies -40 1.8 10]
    set hot [at $frequencies 125 1.8 10]
    set low [at $frequencies 27 1.62 10]
    set high [at $frequencies 27 1.98 10]
    set drifts [lmap value [list $cold $hot $low $high] {expr {$value / $nominal - 1}}]
    set middle [expr {([tcl::mathfunc::max {*}$drifts] + [tcl::mathfunc::min {*}$drifts]) / 2}]
    dict create \
        drift_pct [expr {100 * ($cold / $hot - 1)}] \
        supply_pct [expr {100 * ($high - $low) / $nominal}] \
        iref_pct [expr {100 * ([at $frequencies 27 1.8 8] - [at $frequencies 27 1.8 12]) / $nominal}] \
        drift_middle_pct [expr {100 * $middle}] \
        f27_mhz $nominal
}

proc tempco::main {} {
    variable points
    variable floor
    set folder [core_level::environment SIGNOFF_DIR]

    set temps {}
    foreach {temp vdd iref} $points {
        if {$temp ni $temps} {
            lappend temps $temp
        }
    }
    set frequencies {}
    foreach temp $temps {
        set runs {}
        set keys {}
        foreach {pointTemp vdd iref} $points {
            if {$pointTemp == $temp} {
                set name [core_level::point_name $temp $vdd $iref 8]
                lappend runs $name [dict create trim_code 8 vdd $vdd iref_ua $iref]
                lappend keys [list $temp $vdd $iref] $name
            }
        }
        set tag [string map {- m} tempco_$temp]
        set measured [core_level::simulate $folder $tag $temp $runs $floor]
        foreach {key name} $keys {
            dict set frequencies $key [dict get $measured $name]
        }
    }

    foreach {temp vdd iref} $points {
        puts [core_level::point_line $temp $vdd $iref [tempco::at $frequencies $temp $vdd $iref]]
    }
    set figures [figures $frequencies]
    foreach name {drift_pct supply_pct iref_pct drift_middle_pct} {
        puts [format "%s = %.3f" $name [dict get $figures $name]]
    }
    puts [format "f27_mhz = %.4f" [dict get $figures f27_mhz]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tempco::main} message]} {
        puts stderr "tempco_bench: $message"
        exit 1
    }
}
