#!/usr/bin/env tclsh
# Crossing runs of each block's shortest bench, written to doc/crossings.txt

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config crossings/soko_crossings.toml
set output [file join $root doc crossings.txt]
set corners {ss_cold_1v62 ff_hot_1v62_low_rc ss_low_rc_cold ss_low_rc_hot ff_high_rc_cold ff_high_rc_hot}
set benches {startup triangle duty top iref_return por_ramp}
set parallel 4

# one signoff sim run a job, at most four at once
set jobs {}
foreach corner $corners {
    foreach bench $benches {
        lappend jobs [list $corner $bench]
    }
}
set running 0
set results {}

proc start {} {
    global jobs running parallel root config
    while {$running < $parallel && [llength $jobs] > 0} {
        set jobs [lassign $jobs job]
        lassign $job corner bench
        set folder [file join $root build crossings ${corner}_$bench]
        file delete -force $folder
        file mkdir [file dirname $folder]
        set pipe [open [list | signoff sim $config $bench --corner $corner --out $folder 2>@1] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $corner $bench]
        dict set ::texts $pipe ""
        incr running
    }
}

proc collect {pipe corner bench} {
    global running results
    dict append ::texts $pipe [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    set lines {}
    foreach line [split [dict get $::texts $pipe] \n] {
        if {[string match "$bench $corner*:*" $line] || [string match "row *" $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        lappend lines "$bench $corner: no figures (signoff sim status $status)"
    }
    dict set results $corner $bench $lines
    incr running -1
    start
    if {$running == 0} {
        set ::done 1
    }
}

start
vwait done

set report [list "SOKO crossing runs" "" \
    "Made by make crossings (tclsh scripts/crossings.tcl) from signoff sim runs of" \
    "crossings/soko_crossings.toml, one corner a run, at TRIM = 8, with the drawn core extracted and the" \
    "other blocks as schematic. These runs are outside CI, and signoff sim words every row as met or" \
    "missed on the schematic. A missed row is printed as the run gave it." ""]
foreach corner $corners {
    lappend report "Corner $corner"
    foreach bench $benches {
        foreach line [dict get $results $corner $bench] {
            lappend report "  $line"
        }
    }
    lappend report ""
}
set channel [open $output w]
puts $channel [join $report \n]
close $channel
puts "crossings: wrote $output"
