#!/usr/bin/env tclsh
# Trim bench: code 8, the nearest code from the measured law, and its neighbours, as a production test
#   run by signoff as a command bench, from the project's root

set tools [file dirname [file normalize [info script]]]
source [file join $tools core_level.tcl]
source [file join $tools trim_search.tcl]

namespace eval trim_bench {
    variable law [file join $::root tools trim_law_tt.txt]

    # Code 8 runs at no less than untrimmedFloor MHz at 27 C and 1.8 V, 10 % below the slow
    # process corner.
    variable untrimmedFloor 1.4
}

# Settled frequency in MHz of a clock column in a wrdata file
proc trim_bench::frequency {path column vdd} {
    core_level::frequency $path $column $vdd
}

# Runs the given codes at one temperature and supply and returns a dict code -> CLK_RAW MHz
proc trim_bench::simulate {folder codes tag slowest temp vdd} {
    set points {}
    set names {}
    foreach code $codes {
        set name [core_level::point_name $temp $vdd 10 $code]
        lappend points $name [dict create trim_code $code vdd $vdd iref_ua 10]
        lappend names $code $name
    }
    set frequencies [core_level::simulate $folder trim_$tag $temp $points $slowest]
    set result {}
    foreach {code name} $names {
        dict set result $code [dict get $frequencies $name]
    }
    return $result
}

# The production trim at one temperature and supply: code 8, the law's code nearest the aim and
# its neighbours, and the measured code nearest the aim. Returns a dict of measured (code -> MHz),
# f8, law_code, code and error_pct, the kept code's distance from the target.
proc trim_bench::production {folder temp vdd} {
    variable law
    variable untrimmedFloor
    set table [trim_search::read_law $law]
    set aim [trim_search::aim]

    # untrimmed
    set measured [simulate $folder 8 untrimmed $untrimmedFloor $temp $vdd]
    set f8 [dict get $measured 8]
    set predicted [trim_search::predict $table $f8 $aim]

    # predicted code and its neighbours
    # The law is trusted to 10 % for the run length only.
    set codes {}
    set slowest {}
    foreach code [trim_search::neighbours $predicted] {
        if {![dict exists $measured $code]} {
            lappend codes $code
            set expected [expr {0.9 * $f8 * [dict get $table $code]}]
            if {$slowest eq "" || $expected < $slowest} {
                set slowest $expected
            }
        }
    }
    if {[llength $codes]} {
        set measured [dict merge $measured [simulate $folder $codes trimmed $slowest $temp $vdd]]
    }
    lassign [trim_search::keep $measured $aim] code error
    return [dict create measured $measured f8 $f8 law_code $predicted code $code error_pct $error]
}

proc trim_bench::main {} {
    set folder [core_level::environment SIGNOFF_DIR]
    set trim [production $folder [core_level::environment SIGNOFF_TEMP] \
        [core_level::environment SIGNOFF_VDD]]
    set measured [dict get $trim measured]

    foreach code [lsort -integer [dict keys $measured]] {
        puts [format "code %d: %.4f MHz" $code [dict get $measured $code]]
    }
    puts [format "aim_mhz = %.4f" [trim_search::aim]]
    puts [format "f8_mhz = %.4f" [dict get $trim f8]]
    puts "law_code = [dict get $trim law_code]"
    puts [format "f_mhz = %.4f" [dict get $measured [dict get $trim code]]]
    puts "code = [dict get $trim code]"
    puts [format "error_pct = %.3f" [dict get $trim error_pct]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim_bench::main} message]} {
        puts stderr "trim_bench: $message"
        exit 1
    }
}
