#!/usr/bin/env tclsh
# Sequencer testbench around the real-number model, on the RTL and on the mapped netlist

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc fail {message} {
    puts stderr "seq_bench: $message"
    exit 1
}

# failures and unknown outputs of one log, each counted once more from its FAIL lines, and the
# worst return time of a log of the return sweep, whose name holds 'return'
proc read_log {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures {}
    foreach name {failures unknown_outputs} {
        set values [regexp -all -inline -line "^$name = (\\d+)\$" $text]
        if {[llength $values] != 2} {
            fail "$path has no single '$name = N' line"
        }
        dict set figures $name [lindex $values 1]
    }
    if {[string match *return* [file tail $path]]} {
        set values [regexp -all -inline -line {^return_wake_us = (\d+(?:\.\d+)?)$} $text]
        if {[llength $values] != 2} {
            fail "$path has no single 'return_wake_us = X' line"
        }
        dict set figures return_wake_us [lindex $values 1]
    }
    set unknownLines [regexp -all -line {^FAIL unknown_outputs } $text]
    set failLines [expr {[regexp -all -line {^FAIL } $text] - $unknownLines}]
    if {$failLines != [dict get $figures failures]} {
        fail "$path reports [dict get $figures failures] failures but has $failLines FAIL lines"
    }
    if {$unknownLines != [dict get $figures unknown_outputs]} {
        fail "$path reports [dict get $figures unknown_outputs] unknown outputs but has\
            $unknownLines such lines"
    }
    return $figures
}

proc print_figures {logs} {
    set failures 0
    set unknown 0
    set returnWake {}
    foreach log $logs {
        set figures [read_log $log]
        set line "seq_bench: [file tail $log]: [dict get $figures failures] failures,\
            [dict get $figures unknown_outputs] unknown outputs"
        if {[dict exists $figures return_wake_us]} {
            set wake [dict get $figures return_wake_us]
            append line ", clock that stays at most $wake us after EN returns"
            if {$returnWake eq "" || $wake > $returnWake} {
                set returnWake $wake
            }
        }
        puts $line
        incr failures [dict get $figures failures]
        incr unknown [dict get $figures unknown_outputs]
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
    if {$returnWake ne ""} {
        puts "return_wake_us = $returnWake"
    }
}

# one compile, the main and reset tests with the chosen parameter set, and the return sweep with
# each of the model's committed sets
proc run_design {name sources work} {
    global root parameters
    set simulation $work/$name.vvp
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s seq_bench -o $simulation \
            {*}$sources $root/model/soko_model.sv $root/tests/seq_bench/seq_bench.sv \
            >& $work/$name.compile.log} message]} {
        fail "$name does not compile, see $work/$name.compile.log"
    }
    set runs {}
    foreach test {main reset} {
        lappend runs ${name}_$test [list +test=$test {*}$parameters]
    }
    foreach set {tt slow fast} {
        lappend runs ${name}_return_$set \
            [list +test=return +soko_params=$root/model/params_$set.txt]
    }
    set logs {}
    foreach {run arguments} $runs {
        set log $work/$run.log
        if {[catch {exec vvp -n $simulation {*}$arguments >& $log} message]} {
            set channel [open $log r]
            set reason [lindex [regexp -inline -line {^(FATAL|ERROR).*$} [read $channel]] 0]
            close $channel
            fail "$run stopped ($reason), see $log"
        }
        lappend logs $log
    }
    return $logs
}

# A finished run's logs alone are read with --read LOG...
if {[lindex $argv 0] eq "--read"} {
    if {[llength $argv] < 2} {
        fail "usage: run.tcl --read LOG..."
    }
    print_figures [lrange $argv 1 end]
    exit 0
}

# Without --params PATH the model reads its own tt set.
set parameters {}
if {[lindex $argv 0] eq "--params"} {
    if {[llength $argv] != 2 || ![file exists [lindex $argv 1]]} {
        fail "usage: run.tcl --params PATH, with an existing parameter file"
    }
    set parameters [list +soko_params=[file normalize [lindex $argv 1]]]
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set work [file normalize $::env(SIGNOFF_DIR)]
file mkdir $work
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}

# The mapped netlist is what the whole-circuit decks simulate, so it runs the same cases on the
# kit's functional cell models.
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set mapped [list $cells/primitives.v $cells/sky130_fd_sc_hd.v $root/build/soko_seq.v]
set sets [list $root/model/params_tt.txt $root/model/params_slow.txt $root/model/params_fast.txt]
foreach path [concat [list $root/rtl/soko_seq.sv $root/model/soko_model.sv] $mapped $sets] {
    if {![file exists $path]} {
        fail "$path is missing (make seq writes the mapped netlist)"
    }
}

set start [clock milliseconds]
set logs [concat [run_design rtl [list $root/rtl/soko_seq.sv] $work] [run_design mapped $mapped $work]]
puts "seq_bench: the simulations took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
print_figures $logs
