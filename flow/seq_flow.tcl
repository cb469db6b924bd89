#!/usr/bin/env tclsh
# Takes rtl/soko_seq.sv through the OpenROAD flow on sky130hd at the slow and fast corners

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "seq_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# flow in the run folder, then its route log and its DRC and slack reports
proc run_flow {root} {
    foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set work [file normalize $::env(SIGNOFF_DIR)]
    if {[string first $root/ $work/] == 0 && [string first $root/build/ $work/] != 0} {
        fail "the run folder $work lies in the source tree outside build"
    }
    file mkdir $work

    set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
    set slowLiberty $liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
    set fastLiberty $liberty/sky130_fd_sc_hd__ff_100C_1v95.lib
    foreach path [list $slowLiberty $fastLiberty $root/rtl/soko_seq.sv $root/flow/seq_flow.sdc \
            $root/flow/seq_flow_report.tcl $::env(FLOW_HOME)/Makefile] {
        if {![file exists $path]} {
            fail "$path is missing"
        }
    }

    # design configuration
    # The die is far larger than the sequencer needs, so that the power straps of the platform grid
    # land inside it.
    set settings [list \
        DESIGN_NAME soko_seq \
        PLATFORM sky130hd \
        VERILOG_FILES $root/rtl/soko_seq.sv \
        SDC_FILE $root/flow/seq_flow.sdc \
        SEQ_FLOW_SDC $root/flow/seq_flow.sdc \
        CORNERS {slow fast} \
        SLOW_LIB_FILES $slowLiberty \
        FAST_LIB_FILES $fastLiberty \
        DIE_AREA {0 0 60 60} \
        CORE_AREA {5.52 5.44 54.28 54.4} \
        PLACE_DENSITY 0.3 \
        HOLD_SLACK_MARGIN 0.1 \
        SETUP_SLACK_MARGIN 0.1 \
        SKIP_CTS_REPAIR_TIMING 1 \
        POST_CTS_TCL $work/post_cts.tcl \
        POST_FINAL_REPORT_TCL $root/flow/seq_flow_report.tcl \
        SKIP_REPORT_METRICS 1 \
        BUFFER_PORTS_ARGS {-buffer_cell sky130_fd_sc_hd__buf_4}]
    set config [open $work/config.mk w]
    foreach {name value} $settings {
        puts $config "export $name = $value"
    }
    close $config

    # timing repair once the tree is built
    # The flow forgets SDC_FILE by this stage, so the constraints come in under a name of our own.
    set hook [open $work/post_cts.tcl w]
    puts $hook [join {
        {set ::clock_tree_built 1}
        {source $::env(SEQ_FLOW_SDC)}
        {estimate_parasitics -placement}
        {repair_timing_helper}
        {detailed_placement}
        {check_placement -verbose}
    } \n]
    close $hook

    # flow
    set start [clock seconds]
    set status [catch {
        exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$work/config.mk WORK_HOME=$work NUM_CORES=1 \
            finish >& $work/flow.log
    } message]
    puts "seq_flow: the flow took [expr {[clock seconds] - $start}] s"
    if {$status} {
        fail "the flow stopped, see $work/flow.log ([lindex [split $message \n] end])"
    }

    set reports $work/reports/sky130hd/soko_seq/base
    return [list $work/logs/sky130hd/soko_seq/base/5_2_route.log $reports/5_route_drc.rpt \
        $reports/6_corner_slack.rpt]
}

proc print_figures {routeFile drcFile slackFile} {
    # routed DRC and antenna violations
    # The router's report lists each violation that is left, and its log gives the count. The last
    # antenna check of the route log comes after the repair.
    set routeLog [read_text $routeFile]
    set drc [read_text $drcFile]
    set drcCount [regexp -all -line {^\s*violation type:} $drc]
    set drcCounts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $routeLog]
    set antennaCounts [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $routeLog]
    if {[llength $drcCounts] == 0 || [llength $antennaCounts] == 0} {
        fail "no violation count in $routeFile"
    }
    if {[lindex $drcCounts end] != $drcCount} {
        fail "$drcFile lists $drcCount violations, the route log [lindex $drcCounts end]"
    }
    set antennaNets [lindex $antennaCounts end]

    # worst slack of each corner
    set slack [read_text $slackFile]
    set checks [string first "Constraint checks:" $slack]
    if {$checks < 0} {
        fail "no constraint checks in $slackFile"
    }
    set holes [string trim [string range $slack [expr {$checks + 18}] end]]
    if {$holes ne ""} {
        fail "check_setup found holes in the constraints:\n$holes"
    }

    set corner ""
    set kind ""
    set figures [dict create routed_drc $drcCount antenna_nets $antennaNets \
        violations [expr {$drcCount + $antennaNets}]]
    foreach line [split [string range $slack 0 [expr {$checks - 1}]] \n] {
        if {[regexp {^Corner: (\S+)$} $line -> corner]} {
            set kind ""
        } elseif {[regexp {^(Setup|Hold):$} $line -> kind]} {
            set kind [string tolower $kind]
        } elseif {[regexp {^(Group\s+Slack|-+|\s*)$} $line]} {
        } elseif {[regexp {^\S.*\s(-?\d+\.\d+)$} $line -> value] && $corner ne "" && $kind ne ""} {
            set name ${kind}_slack_${corner}_ns
            if {![dict exists $figures $name] || $value < [dict get $figures $name]} {
                dict set figures $name $value
            }
        } else {
            fail "unexpected line '$line' in $slackFile"
        }
    }
    foreach name {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns} {
        if {![dict exists $figures $name]} {
            fail "no $name in $slackFile"
        }
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# A finished run's files alone are read with --read ROUTE_LOG DRC_REPORT SLACK_REPORT.
if {[lindex $argv 0] eq "--read"} {
    if {[llength $argv] != 4} {
        fail "usage: seq_flow.tcl --read ROUTE_LOG DRC_REPORT SLACK_REPORT"
    }
    print_figures {*}[lrange $argv 1 3]
} else {
    print_figures {*}[run_flow $root]
}
