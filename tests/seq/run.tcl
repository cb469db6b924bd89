#!/usr/bin/env tclsh
# Builds and runs every case of the sequencer testbench on the RTL and on the mapped netlist

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set bench [file join $root tests seq soko_seq_tb.sv]
set rtl [file join $root rtl soko_seq.sv]
set netlist [file join $root build soko_seq.v]
if {[info exists ::env(PDK_ROOT)]} {
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
} else {
    set cells PDK_ROOT-unset
}

set cases {
    release
    shutdown
    en_fall_minus_1ns
    en_fall_minus_0p2ns
    en_fall_0ns
    en_fall_plus_0p5ns
    stopped_clock
    warning_loss
    warning_sag
    warning_en_fall
    en_return_0p3
    en_return_1
    en_return_1p5
    en_return_3
    power_up
    reset_unknown
}

if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set scratch $::env(TMPDIR)
} else {
    set scratch /tmp
}
set work [file join $scratch soko_seq_tests_[pid]]

set passed 0
set failed 0

# one case in its own folder
proc run_case {name design} {
    global work bench

    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        return [list 0 "iverilog or vvp missing"]
    }
    foreach source $design {
        if {![file exists $source]} {
            return [list 0 "$source missing"]
        }
    }

    set folder [file join $work $name]
    file mkdir $folder
    set simulation [file join $folder $name.vvp]
    set case [regsub {^mapped_} $name {}]

    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -s soko_seq_tb -o $simulation {*}$design $bench \
            2>@1} output]} {
        return [list 0 "compile error: [lindex [split $output \n] 0]"]
    }

    catch {exec vvp -n $simulation +case=$case 2>@1} output
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel

    set verdicts [regexp -all -inline -line {^RESULT (PASS|FAIL)(.*)$} $output]
    if {[llength $verdicts] != 3} {
        return [list 0 "no single verdict in [file join $folder $name.log]"]
    }
    lassign $verdicts -> verdict detail
    return [list [expr {$verdict eq "PASS"}] [string trim $detail]]
}

proc report {name result} {
    global passed failed
    lassign $result ok detail
    if {$ok} {
        incr passed
        puts "$name: passed ($detail)"
    } else {
        incr failed
        puts "$name: failed ($detail)"
    }
}

# RTL
foreach name $cases {
    report $name [run_case $name [list $rtl]]
}

# mapped netlist with the kit's functional cell models
set mapped [list [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] $netlist]
foreach name $cases {
    report mapped_$name [run_case mapped_$name $mapped]
}

# keep the folders of failed cases for their logs
if {$failed == 0} {
    file delete -force $work
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
