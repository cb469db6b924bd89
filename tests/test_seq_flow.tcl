# Tests of the figures that the sequencer flow script reads from its reports

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

set flowScript [file join $root flow seq_flow.tcl]

# the route log and the two reports of a case folder
proc flowFiles {name} {
    global cases
    set folder [file join $cases $name]
    return [list $folder/5_2_route.txt $folder/5_route_drc.rpt $folder/6_corner_slack.rpt]
}

proc flowFigures {name} {
    global flowScript
    set result {}
    foreach line [split [exec tclsh $flowScript --read {*}[flowFiles $name]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set result $figure $value
        }
    }
    return $result
}

proc flowError {name} {
    global flowScript
    if {[catch {exec tclsh $flowScript --read {*}[flowFiles $name]} message]} {
        return $message
    }
    return "no error, printed: $message"
}

test flow-clean "worst group of each corner, first at slow and last at fast" -body {
    set result [flowFigures seq_flow_clean]
    list [dict get $result violations] [dict get $result setup_slack_slow_ns] \
        [dict get $result hold_slack_slow_ns] [dict get $result setup_slack_fast_ns] \
        [dict get $result hold_slack_fast_ns]
} -result {0 12.5000 0.6363 7.2500 0.1669}

test flow-violations "the last route counts add up, and negative slack keeps its sign" -body {
    set result [flowFigures seq_flow_violations]
    list [dict get $result routed_drc] [dict get $result antenna_nets] \
        [dict get $result violations] [dict get $result setup_slack_slow_ns] \
        [dict get $result hold_slack_slow_ns] [dict get $result setup_slack_fast_ns]
} -result {2 1 3 -0.2500 -0.0312 99.4641}

test flow-mismatch "a DRC report that disagrees with the route log fails" -body {
    flowError seq_flow_mismatch
} -match glob -result {seq_flow: *seq_flow_mismatch/5_route_drc.rpt lists 1 violations, the route log 2}

test flow-garbled "a slack that is not a number fails" -body {
    flowError seq_flow_garbled
} -match glob -result {seq_flow: unexpected line 'alive * 9x.9207' in *seq_flow_garbled/6_corner_slack.rpt}

test flow-holes "a constraint hole that check_setup reports fails" -body {
    flowError seq_flow_holes
} -match glob -result {seq_flow: check_setup found holes in the constraints:*unclocked register/latch pin.*}

test flow-one-corner "a corner missing from the report fails" -body {
    flowError seq_flow_one_corner
} -match glob -result {seq_flow: no setup_slack_fast_ns in *seq_flow_one_corner/6_corner_slack.rpt}

test flow-missing "a missing report fails" -body {
    flowError seq_flow_no_such_run
} -match glob -result {seq_flow: *seq_flow_no_such_run/5_2_route.txt is missing}

cleanupTests
