#!/usr/bin/env tclsh
# Trim law over all 16 codes from core runs, written to doc/trim_law.txt

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts core_run.tcl]

namespace eval trim_law {
    # name, corner header, temperature and supply ({} keeps the corner's own), what it is
    variable conditions {
        tt   tt   {} {}  "tt, 1.8 V, 27 C"
        slow slow {} {}  "ss, 1.62 V, -40 C, high R and C"
        fast fast {} {}  "ff, 1.98 V, 125 C, low R and C"
        ss27 slow 27 1.8 "ss, 1.8 V, 27 C, high R and C"
        ff27 fast 27 1.8 "ff, 1.8 V, 27 C, low R and C"
    }
    variable target 2.0
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
}

# Core run deck at one trim code, with the corner header moved to the temperature and supply asked
proc trim_law::deck {root corner temp vdd code path} {
    set header [exec tclsh [file join $root scripts corner_header.tcl] $corner]
    if {$temp ne ""} {
        regsub -line {^\.temp .*$} $header ".temp $temp" header
        regsub -line {^\.param vdd=.*$} $header ".param vdd=$vdd" header
    }
    set channel [open [file join $root benches core_run.sp]]
    set bench [split [read $channel] \n]
    close $channel

    set lines [list "* SOKO core run at TRIM = $code" $header]
    set ties 0
    foreach line [lrange $bench 1 end] {
        set line [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $line]
        if {[regexp {^\.include\s+\.\./(\S+)} $line -> file]} {
            set line ".include [file join $root $file]"
        }
        if {[regexp {^rtrim(\d) (TRIM\d) } $line -> bit node]} {
            set level [expr {($code >> $bit) & 1 ? "VDD" : "0"}]
            set line "rtrim$bit $node $level 10k"
            incr ties
        }
        lappend lines $line
    }
    if {$ties != 4} {
        error "trim_law: benches/core_run.sp has $ties trim ties, expected 4"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc trim_law::prepare {root name corner temp vdd code} {
    set folder [file join $root build trim_law $name c$code]
    file mkdir $folder
    file copy -force [file join $root scripts spiceinit] [file join $folder .spiceinit]
    deck $root $corner $temp $vdd $code [file join $folder core_run.sp]
    file delete [file join $folder core_run.txt]
    return $folder
}

# One core run in the foreground, for the operating-point table
proc trim_law::simulate {root name corner temp vdd code} {
    set folder [prepare $root $name $corner $temp $vdd $code]
    set output [file join $folder core_run.txt]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b core_run.sp > ngspice.log 2>@1} message]
    cd $here
    if {$status || ![file exists $output]} {
        error "trim_law: ngspice failed at $name, code $code (see [file join $folder ngspice.log])"
    }
    return [core_run::figures [wave::read $output]]
}

proc trim_law::finished {channel key} {
    variable running
    variable failures
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failures $key
    }
    incr running -1
}

# Core runs of every condition and code, at most jobs at a time, each ngspice on one thread
proc trim_law::simulate_all {root runs jobs} {
    variable running 0
    variable failures {}
    set results {}
    set queue $runs
    while {[llength $queue] || $running > 0} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue run]
            lassign $run name corner temp vdd code
            set folder [prepare $root $name $corner $temp $vdd $code]
            puts "trim law: $name, code $code"
            set channel [open "|sh -c {cd $folder && exec ngspice -b core_run.sp > ngspice.log 2>&1}" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list trim_law::finished $channel [list $name $code]]
            incr running
        }
        vwait trim_law::running
    }
    if {[llength $failures]} {
        lassign [lindex $failures 0] name code
        error "trim_law: ngspice failed at $name, code $code (see [file join $root build trim_law $name c$code ngspice.log])"
    }
    foreach run $runs {
        lassign $run name corner temp vdd code
        set output [file join $root build trim_law $name c$code core_run.txt]
        if {![file exists $output]} {
            error "trim_law: no output at $name, code $code"
        }
        dict set results $name $code [core_run::figures [wave::read $output]]
    }
    return $results
}

proc trim_law::main {root {jobs 4}} {
    variable conditions
    variable target
    variable codes

    set names {}
    set runs {}
    foreach {name corner temp vdd about} $conditions {
        lappend names $name
        foreach code $codes {
            lappend runs [list $name $corner $temp $vdd $code]
        }
    }
    set results [simulate_all $root $runs $jobs]

    set lines [list "SOKO trim law" "" \
        "Made by `make trim-law` (tclsh scripts/trim_law.tcl) from benches/core_run.sp at each of the" \
        "16 trim codes: the schematic of the bias and core, with the triangle buffer and comparator" \
        "as loads, and no wiring or p-well capacitance, which only the extracted core has. The frequency" \
        "is that of E1 - E2 over the last 3 us of a 6 us run, and the step is the change from the" \
        "code below. Code 8 is the untrimmed code." "" "Conditions:"]
    foreach {name corner temp vdd about} $conditions {
        lappend lines [format "  %-5s %s" $name $about]
    }

    # frequency and step at every code
    set header [format "%-5s" code]
    foreach name $names {
        append header [format " %9s %7s" "$name MHz" step]
    }
    lappend lines "" "Frequency (MHz) and step (%)" "" $header
    foreach code $codes {
        set row [format "%-5d" $code]
        foreach name $names {
            set f [dict get $results $name $code f_mhz]
            if {$code == 0} {
                append row [format " %9.4f %7s" $f -]
            } else {
                set below [dict get $results $name [expr {$code - 1}] f_mhz]
                append row [format " %9.4f %7.2f" $f [expr {100.0 * ($f / $below - 1)}]]
            }
        }
        lappend lines $row
    }

    # span, worst step and nearest code
    lappend lines "" [format "%-5s %9s %9s %11s %11s %8s %12s" "" "f(0)/f(8)" "f(15)/f(8)" "worst step" "least step" "nearest" "its error"]
    foreach name $names {
        set middle [dict get $results $name 8 f_mhz]
        set worst {}
        set least {}
        set nearest 0
        foreach code $codes {
            set f [dict get $results $name $code f_mhz]
            if {abs($f - $target) < abs([dict get $results $name $nearest f_mhz] - $target)} {
                set nearest $code
            }
            if {$code > 0} {
                set step [expr {100.0 * ($f / [dict get $results $name [expr {$code - 1}] f_mhz] - 1)}]
                if {$worst eq "" || $step > [lindex $worst 0]} {
                    set worst [list $step $code]
                }
                if {$least eq "" || $step < [lindex $least 0]} {
                    set least [list $step $code]
                }
            }
        }
        lappend lines [format "%-5s %+8.2f%% %+8.2f%% %6.2f%% (%2d) %6.2f%% (%2d) %8d %+11.2f%%" $name \
            [expr {100.0 * ([dict get $results $name 0 f_mhz] / $middle - 1)}] \
            [expr {100.0 * ([dict get $results $name 15 f_mhz] / $middle - 1)}] \
            {*}$worst {*}$least $nearest \
            [expr {100.0 * ([dict get $results $name $nearest f_mhz] / $target - 1)}]]
    }
    lappend lines "" "A step is named by the code it reaches. The nearest code is the one closest to\
        [format %.2f $target] MHz."

    # core figures at the code ends
    lappend lines "" "Core figures at codes 0, 8 and 15" "" \
        [format "%-5s %-22s %9s %9s %9s" "" figure 0 8 15]
    foreach name $names {
        foreach figure {i_ua m_mv swing_over_m stage1_gain balance_gain u} {
            set row [format "%-5s %-22s" $name $figure]
            foreach code {0 8 15} {
                append row [format " %9.4g" [dict get $results $name $code $figure]]
            }
            lappend lines $row
        }
    }

    file mkdir [file join $root doc]
    set channel [open [file join $root doc trim_law.txt] w]
    puts $channel [join $lines \n]
    close $channel

    # law of the trim search, from the tt column
    set law [list "# f(code)/f(8) of the measured trim law at tt, 1.8 V, 27 C" \
        "# Generated by make trim-law (scripts/trim_law.tcl) from the core runs of doc/trim_law.txt, schematic"]
    set middle [dict get $results tt 8 f_mhz]
    foreach code $codes {
        lappend law [format "%-4d %.4f" $code [expr {[dict get $results tt $code f_mhz] / $middle}]]
    }
    set channel [open [file join $root tools trim_law_tt.txt] w]
    puts $channel [join $law \n]
    close $channel
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set jobs [expr {[info exists env(TRIM_LAW_JOBS)] ? $env(TRIM_LAW_JOBS) : 4}]
    if {[catch {trim_law::main $root $jobs} message]} {
        puts stderr $message
        exit 1
    }
}
