#!/usr/bin/env tclsh
# Writes the trim_law_*.txt cases for tests/test_trim_search.tcl (generated files, committed with this script)
#   tclsh tests/cases/make_trim_law_cases.tcl

set here [file dirname [file normalize [info script]]]
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

proc writeCase {name rows} {
    global here
    set channel [open [file join $here trim_law_$name.txt] w]
    puts $channel "# trim law case $name, written by make_trim_law_cases.tcl"
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

# 4 % a code, and 5 % of f(8) a code
set geometric {}
set linear {}
foreach code $codes {
    lappend geometric [format "%d %.6f" $code [expr {pow(1.04, $code - 8)}]]
    lappend linear [format "%d %.6f" $code [expr {1 + 0.05 * ($code - 8)}]]
}
writeCase geometric $geometric
writeCase reversed [lreverse $geometric]
writeCase linear $linear

# broken tables, each from the geometric law
writeCase missing [lreplace $geometric 11 11]
writeCase twice [lreplace $geometric 6 6 "5 0.860000"]
writeCase garbled [lreplace $geometric 12 12 "12 1.16x"]
writeCase unnormalised [lreplace $geometric 8 8 "8 1.020000"]
writeCase falling [lreplace $geometric 9 10 "9 [lindex $geometric 10 1]" "10 [lindex $geometric 9 1]"]
writeCase beyond [concat $geometric [list "16 1.400000"]]
writeCase fields [lreplace $geometric 3 3 "3 0.84 0.85"]
