#!/usr/bin/env tclsh
# Whole-circuit runs for the review's sequencing findings, written to doc/review_runs.txt
#   tclsh scripts/review_runs.tcl ?por?   (por: only the power-on reset part of the file is made again)

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set output [file join $root doc review_runs.txt]
set porOnly [expr {$argv eq "por"}]
if {!$porOnly && [llength $argv] > 0} {
    puts stderr "usage: tclsh scripts/review_runs.tcl ?por?"
    exit 2
}

# bench, corner, what it shows
set runs {
    iref_loss tt   "reference lost while running, then EN low"
    iref_loss slow "reference lost while running, then EN low"
    iref_loss fast "reference lost while running, then EN low"
    power_up  tt   "supply ramp in 5 us with EN high"
    power_up  slow "supply ramp in 5 us with EN high"
    power_up  fast "supply ramp in 5 us with EN high"
    en_return tt   "EN low for 150, 500, 750 and 1500 ns during a run"
}

# Figures of one signoff sim run, as the lines it prints for the bench
proc simulate {bench corner} {
    set status [catch {exec signoff sim signoff/soko.toml $bench --corner $corner 2>@1} text]
    set lines {}
    foreach line [split $text \n] {
        if {[string match "$bench $corner*:*" $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "review_runs: $bench at $corner printed no figures (status $status)\n$text"
    }
    return $lines
}

# Power-on reset block alone, plain ngspice with the corner's models
proc por {corner} {
    global root
    set folder [file join $root build review por_$corner]
    file mkdir $folder
    set deck [open [file join $root benches por_ramp.sp]]
    set text [read $deck]
    close $deck
    set text [string map [list ../spice/ [file join $root spice]/ {$PDK_ROOT} $::env(PDK_ROOT)] $text]
    set lines [split $text \n]
    set header [exec tclsh [file join $root scripts corner_header.tcl] $corner]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [linsert $lines 1 $header] \n]
    close $channel
    file copy -force [file join $root scripts spiceinit] [file join $folder .spiceinit]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} log]
    cd $here
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(por_\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "review_runs: power-on reset at $corner: $name is '$value'"
            }
            lappend figures "$name=[format %.4g $value]"
        }
    }
    if {[llength $figures] != 11} {
        error "review_runs: power-on reset at $corner printed [llength $figures] of 11 figures (status $status)"
    }
    return "por_ramp $corner: [join $figures {, }]"
}

# Power-on reset part, kept apart so that it can be made again alone
proc porPart {} {
    set part [list "por_ramp, the power-on reset alone (schematic) on ramps of 10 us, 1 us and 1 ms, a 1 ms ramp" \
        "that stalls at 0.9 V for 0.3 ms, a collapse to 0 V in 1 us and 20 us at 0 V followed by a" \
        "10 us ramp (rearm_release) or a 1 ms ramp (rearm_long), and a fall to 0 V over 1 ms followed" \
        "by a 10 us ramp (fall_release). Each _v figure is VDD where POR_N crosses half" \
        "the supply of the moment. POR_N must stay low until VDD is above 1.0 V, where the kit's flop" \
        "and reset latch take and hold a reset at every corner. por_extra_edges counts POR_N rising" \
        "edges beyond one a ramp, por_delay_us is the release less the time at which VDD passes 1.5 V" \
        "on the 1 us ramp, and por_static_na is the supply current after release. This part is also" \
        "made alone by make review-runs-por."]
    foreach corner {tt slow fast} {
        lappend part "  [por $corner]"
    }
    return $part
}

if {[catch {
    if {$porOnly} {
        set channel [open $output]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        set start [lsearch -glob $lines "por_ramp, *"]
        if {$start < 0} {
            error "review_runs: no power-on reset part in $output"
        }
        set report [concat [lrange $lines 0 [expr {$start - 1}]] [porPart]]
    } else {
        set report [list "SOKO review runs" "" \
            "Made by make review-runs (tclsh scripts/review_runs.tcl). Whole-circuit schematic runs at" \
            "TRIM = 8 through signoff sim, and the power-on reset alone in plain ngspice. make" \
            "review-runs-por makes the power-on reset part again alone." ""]
        foreach {bench corner about} $runs {
            lappend report "$bench at $corner, $about"
            foreach line [simulate $bench $corner] {
                lappend report "  $line"
            }
            lappend report ""
        }
        set report [concat $report [porPart]]
    }
    set channel [open $output w]
    puts $channel [join $report \n]
    close $channel
    puts "review_runs: wrote $output"
} message]} {
    puts stderr $message
    exit 1
}
