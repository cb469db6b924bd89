#!/usr/bin/env tclsh
# Timing-pair p-well junction leakage at the three corners, written to doc/pwell_junction.txt

set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root doc pwell_junction.txt]
set deck [open [file join $root benches pwell_junction.sp]]
set lines [split [read $deck] \n]
close $deck

set report [list "SOKO p-well junction leakage" "" \
    "Made by make pwell-junction (tclsh scripts/pwell_junction.tcl) from benches/pwell_junction.sp," \
    "the kit's pw2dn diode alone at an operating point in plain ngspice, one p-well of the drawn" \
    "timing pair reverse-biased from VDD to 0.6 V, the lowest S-node level. The current includes" \
    "ngspice's junction gmin of 1e-12 S. The share is of one 6.6 uA sink at TRIM = 8." ""]

foreach corner {slow tt fast} {
    set folder [file join $root build pwell_junction $corner]
    file mkdir $folder
    set header [exec tclsh [file join $root scripts corner_header.tcl] $corner]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [linsert $lines 1 $header] \n]
    close $channel
    file copy -force [file join $root scripts spiceinit] [file join $folder .spiceinit]
    set status [catch {exec ngspice -b [file join $folder run.sp] 2>@1} log]
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(pwell_\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                puts stderr "pwell_junction: $corner: $name is '$value'"
                exit 1
            }
            lappend figures "$name=[format %.3g $value]"
        }
    }
    if {[llength $figures] != 2} {
        puts stderr "pwell_junction: $corner printed [llength $figures] of 2 figures (status $status)"
        exit 1
    }
    lappend report "$corner: [join $figures {, }]"
}

set channel [open $output w]
puts $channel [join $report \n]
close $channel
puts "wrote $output"
