# Tests of the datasheet script's reading of tempco and trim_drift points (scripts/datasheet.tcl)

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
set datasheet_procs_only 1
source [file join $root scripts datasheet.tcl]

proc caseText {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set tempco [caseText tempco_sample.txt]
set drift [caseText trim_drift_sample.txt]

# reading

test points-tempco "the nine tempco points in order, figure lines left out" -body {
    set points [parse_points $tempco]
    list [llength $points] [lindex $points 0] [lindex $points end]
} -result {9 {-40 1.80 10 1.9046} {27 1.80 12 1.8970}}

test points-drift "the five trimmed-part points" -body {
    set points [parse_points $drift]
    list [llength $points] [lindex $points 2]
} -result {5 {125 1.80 10 1.9731}}

test points-lookup "each field selects its own point" -body {
    set points [parse_points $tempco]
    list [point_frequency $points -40 1.8 10] [point_frequency $points 125 1.8 10] \
        [point_frequency $points 27 1.62 10] [point_frequency $points 27 1.98 10] \
        [point_frequency $points 27 1.8 8] [point_frequency $points 27 1.8 12] \
        [point_frequency $points 27 1.8 10]
} -result {1.9046 1.8765 1.9189 1.9065 1.9376 1.8970 1.9127}

test points-indented "a point line with leading blanks is read" -body {
    parse_points "  point 85 C 1.80 V 10 uA: 1.8985 MHz"
} -result {{85 1.80 10 1.8985}}

test points-other-words "lines that only begin with the word's letters are not points" -body {
    parse_points "pointer = 3\npoint_count = 2\nsetpoint 27 C"
} -result {}

# failures

test points-missing "a point the run did not print fails" -body {
    point_frequency [parse_points $drift] 85 1.8 10
} -returnCodes error -result "datasheet: no point at 85 C, 1.8 V, 10 uA"

test points-no-reference "a point line without its IREF fails" -body {
    parse_points "point 125 C 1.80 V: 1.8765 MHz"
} -returnCodes error -result "datasheet: cannot read 'point 125 C 1.80 V: 1.8765 MHz'"

test points-nan "a failed measurement printed as nan fails" -body {
    parse_points "point 125 C 1.80 V 10 uA: nan MHz"
} -returnCodes error -result "datasheet: 'nan' is not a number in 'point 125 C 1.80 V 10 uA: nan MHz'"

test points-garbled-field "a garbled temperature fails" -body {
    parse_points "point 1x5 C 1.80 V 10 uA: 1.8765 MHz"
} -returnCodes error -result "datasheet: '1x5' is not a number in 'point 1x5 C 1.80 V 10 uA: 1.8765 MHz'"

test points-zero "a zero frequency fails" -body {
    parse_points "point 27 C 1.80 V 10 uA: 0 MHz"
} -returnCodes error -result "datasheet: no frequency in 'point 27 C 1.80 V 10 uA: 0 MHz'"

test points-twice "the same point printed twice fails, however its numbers are written" -body {
    parse_points "point 27 C 1.80 V 10 uA: 1.9127 MHz\npoint 27.0 C 1.8 V 10 uA: 1.9130 MHz"
} -returnCodes error -result "datasheet: the point at 27.0 C, 1.8 V, 10 uA is given twice"

# where the points come from

test run-points-printed "points printed by signoff sim are taken before the log" -body {
    llength [run_points $tempco [file join $cases trim_drift_sample.txt]]
} -result 9

test run-points-log "without printed points the bench's log is read" -body {
    llength [run_points "trim_drift tt: code=9, worst_pct=1.345" [file join $cases trim_drift_sample.txt]]
} -result 5

test run-points-none "no printed point and no log fails" -body {
    run_points "tempco tt: drift_pct=1.5" [file join $cases tempco_absent.txt]
} -returnCodes error -result "datasheet: no point printed and none in [file join $cases tempco_absent.txt]"

test run-points-empty-log "a log without points fails" -body {
    run_points "tempco tt: drift_pct=1.5" [file join $cases tempco_no_points.txt]
} -returnCodes error -result "datasheet: no point printed and none in [file join $cases tempco_no_points.txt]"

# runs with several points

set triangle [caseText triangle_run_output.txt]

test run-corner-first "the corner's own line is taken before the trim-end lines, wherever it stands" -body {
    set reordered [join [lreverse [split $triangle \n]] \n]
    list [dict get [parse_figures $triangle triangle] linear_range_pct] \
        [dict get [parse_figures $reordered triangle] linear_range_pct]
} -result {93.6 93.6}

test run-points "each trim end keeps its own figures" -body {
    set runs [parse_run $triangle triangle tt]
    list [dict keys $runs] [dict get $runs trim_code=15 linear_range_pct] [dict get $runs trim_code=0 vpp_mv]
} -result {{{} trim_code=0 trim_code=15} 91.77 588.61}

test run-other-corner "lines of another corner are not read" -body {
    parse_run $triangle triangle slow
} -result {}

test run-several-points "several points and no line at the corner itself fail" -body {
    parse_figures [join [lrange [split $triangle \n] 2 3] \n] triangle
} -returnCodes error -result "datasheet: triangle tt printed 2 points and none at the corner itself"

test run-twice "a point printed twice fails" -body {
    parse_run "triangle tt: vpp_mv=637.56\ntriangle tt: vpp_mv=640.00" triangle tt
} -returnCodes error -result "datasheet: triangle tt is printed twice"

test run-point-twice "a trim end printed twice fails" -body {
    parse_run "triangle tt trim_code=0: vpp_mv=588.61\ntriangle tt trim_code=0: vpp_mv=590.00" triangle tt
} -returnCodes error -result "datasheet: triangle tt trim_code=0 is printed twice"

# exit status of signoff sim

set sleepFast [join {
    "sleep fast: isleep=4.5951e-07, isleep_na=459.51"
    "row sleep_current, missed on the schematic: 459.511 nA (at most 200) at fast"
    "row sleep_current_hot, met on the schematic: 459.511 nA (at most 2000) at fast"} \n]

test missed-rows "only the missed rows are listed" -body {
    missed_rows $sleepFast
} -result {{row sleep_current, missed on the schematic: 459.511 nA (at most 200) at fast}}

test status-clean "status 0 is accepted" -body {
    run_accepted 0 "sleep tt: isleep_na=1.1369"
} -result 1

test status-missed "status 1 with a missed row is accepted" -body {
    run_accepted 1 $sleepFast
} -result 1

test status-failed "status 1 without a missed row fails" -body {
    run_accepted 1 "sleep fast: isleep_na=459.51\nrow sleep_current_hot, met on the schematic: 459.511 nA"
} -result 0

test status-error "status 2 fails even with a missed row" -body {
    run_accepted 2 $sleepFast
} -result 0

cleanupTests
