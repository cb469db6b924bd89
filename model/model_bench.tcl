#!/usr/bin/env tclsh
# Model bench at one corner: block runs, the model in Icarus, and the whole circuit to compare

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_params.tcl]
source [file join $root tools clock.tcl]

namespace eval bench {
    # The rest run holds both swing nodes this far below VDD, and the ramp drops E2 this far
    # below VDD so that M2 stays off while S2 falls. The buffer gain is the secant over this
    # capacitor voltage either side of zero, near the turn voltage at every corner.
    variable drop 0.18
    variable rampLow 0.8
    variable gainSpan 0.3

    # run lengths; the whole circuit's CLK_RAW period is taken from settleFrom to the end
    variable turnStop 2.5e-6
    variable wholeStop 4e-6
    variable settleFrom 1.4e-6
}

proc bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Deck from a template of model/decks with its placeholders filled
proc bench::deck {name map} {
    global root
    set channel [open [file join $root model decks $name.sp]]
    set text [read $channel]
    close $channel
    set text [string map $map $text]
    if {[regexp {@[A-Z0-9]+@} $text placeholder]} {
        error "deck $name.sp keeps the placeholder $placeholder"
    }
    set channel [open $name.sp w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice's exit status misses some failures, so the log is read as well
proc bench::ngspice {name} {
    set log [file join [pwd] $name.log]
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        error "ngspice failed on $name.sp: $message (see $log)"
    }
    set channel [open $name.log]
    set text [read $channel]
    close $channel
    if {[regexp -line -nocase {^.*(error|aborted|timestep too small).*$} $text line]} {
        error "ngspice failed on $name.sp: [string trim $line] (see $log)"
    }
}

# Kit passives of the core as the netlist gives them, moved onto the bench's test nodes
# Continuation lines are joined and inline comments dropped first, so that every device is one
# line. A kit resistor has three terminals (the third is its body) and a MiM capacitor two.
proc bench::passives {netlist} {
    if {![file readable $netlist]} {
        error "cannot read $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel

    # logical lines
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {\s\$.*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $statements] > 0} {
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
        } else {
            lappend statements [list $number $line]
        }
    }

    # soko_core body
    set body {}
    set inside 0
    set closed 0
    foreach statement $statements {
        lassign $statement number line
        if {!$inside} {
            if {[regexp -nocase {^\.subckt\s+soko_core(\s|$)} $line]} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set closed 1
            break
        }
        lappend body $statement
    }
    if {!$inside} {
        error "no soko_core subcircuit in $netlist"
    }
    if {!$closed} {
        error "soko_core of $netlist has no .ends"
    }

    # timing capacitor, swing resistor and stage-1 resistor
    set lines {}
    set found {}
    foreach statement $body {
        lassign $statement number line
        set tokens [regexp -all -inline {\S+} $line]
        set index [lsearch -regexp $tokens {(?i)res_high_po|cap_mim}]
        if {$index < 0} {
            continue
        }
        set model [lindex $tokens $index]
        set terminals [expr {[string match -nocase *cap_mim* $model] ? 2 : 3}]
        set settings [lrange $tokens [expr {$index + 1}] end]
        if {$index != $terminals + 1 || ![string match -nocase x* [lindex $tokens 0]]
                || [lsearch -not -regexp $settings {^\w+=\S+$}] >= 0} {
            error "line $number of $netlist is not a $model device: $line"
        }
        set nodes [lsort [string tolower [lrange $tokens 1 2]]]
        set instance [lindex $tokens 0]
        set settings [join $settings]
        if {$terminals == 2 && $nodes eq {s1 s2}} {
            lappend lines "${instance}_c0 pcap 0 $model $settings"
            lappend found c0
        } elseif {$terminals == 3 && $nodes eq {e1 vdd}} {
            lappend lines "${instance}_r pswing 0 0 $model $settings"
            lappend found r
        } elseif {$terminals == 3 && $nodes eq {d1 vdd}} {
            lappend lines "${instance}_r1 pstage1 0 0 $model $settings"
            lappend found r1
        }
    }
    foreach part {c0 r r1} {
        if {$part ni $found} {
            error "no $part device in soko_core of $netlist"
        }
    }
    return [join $lines \n]
}

# Control lines of the rest run: every trim code, then the buffer either side of balance
proc bench::restControl {vdd balance} {
    variable gainSpan
    set lines {}
    foreach code {0 1 2 3 4 5 6 7 9 10 11 12 13 14 15 8} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "alter vtrim$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines op
        foreach side {1 2} {
            lappend lines "let d${side}_$code = v(xcore.d$side)" "echo \"d${side}_$code = \$&d${side}_$code\""
        }
    }
    foreach {name expression} {
        vgs_low {v(vdd) - v(slow)} vgs_high {v(vdd) - v(shigh)}
        i_low {i(vreplow)} i_high {i(vrephigh)}
        i_swing {-i(vswing)} i_stage1 {-i(vstage1)} trip {v(trip)} trin {v(trin)}
        ie1 {i(ve1)} ie2 {i(ve2)}} {
        lappend lines "let $name = $expression" "echo \"$name = \$&$name\""
    }
    foreach side {minus plus} offset [list $gainSpan -$gainSpan] {
        lappend lines "alter ve2 dc=[expr {$balance + $offset}]" op \
            "let x_$side = v(s1) - v(s2)" "let y_$side = v(trip) - v(trin)" \
            "echo \"x_$side = \$&x_$side\"" "echo \"y_$side = \$&y_$side\""
    }
    lappend lines "alter ve2 dc=$balance"
    return [join $lines \n]
}

proc bench::model {params vdd} {
    global root
    set sources [list [file join $root model soko_model.sv] [file join $root rtl soko_seq.sv] \
        [file join $root model model_tb.sv]]
    if {[catch {exec iverilog -g2012 -o model.vvp {*}$sources 2>@1} message]} {
        error "iverilog failed on the model: $message"
    }
    if {[catch {exec vvp -n model.vvp +soko_params=$params +vdd=$vdd 2>@1} output]} {
        error "the model failed: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {freq_mhz vpp_mv phase_sign wake_us} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "the model printed no $name: $output"
        }
    }
    return $figures
}

proc bench::main {} {
    global root
    variable drop
    variable rampLow
    variable turnStop
    variable wholeStop
    variable settleFrom

    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    set corner [environment SIGNOFF_CORNER]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "bad supply '$vdd'"
    }
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    cd $folder
    file copy -force [file join $root scripts spiceinit] .spiceinit

    set balance [expr {$vdd - $drop}]
    set common [list @HEADER@ $header @NETLIST@ $netlist \
        @CELLS@ [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    deck whole [concat $common [list @SEQUENCER@ [file join $root build soko_seq.spice] \
        @TOP@ [file join $root spice soko.spice] @FIXTURE@ [file join $root benches include fixture.sp] \
        @STOP@ $wholeStop]]
    deck blocks [concat $common [list @PASSIVES@ [passives $netlist] @EDROP@ $drop \
        @EBALANCE@ $balance @EHIGH@ $vdd @ELOW@ [expr {$vdd - $rampLow}] \
        @CODES@ [restControl $vdd $balance]]]
    deck turn [concat $common [list @STOP@ $turnStop]]
    deck sequence [concat $common [list @SWING@ 0.36]]
    deck por $common

    # block runs
    ngspice blocks
    set params [model_params::blocks [model_params::values blocks.log] [wave::read ramp.txt] $vdd $drop]
    lassign [model_params::turn $params 8] gain share vturn
    ngspice turn
    dict set params turn_time [model_params::turnTime [wave::read turn.txt] $vturn]
    ngspice sequence
    set params [dict merge $params [model_params::sequence [wave::read sequence.txt] $vdd]]
    ngspice por
    set params [dict merge $params [model_params::por [wave::read por.txt]]]
    model_params::write $params params.txt [list \
        "SOKO model parameters at corner $corner ($vdd V), from the block runs of the model bench" \
        "Units are SI: A, ohm, F, V, s"]

    # model
    set figures [model [file join $folder params.txt] $vdd]

    # whole circuit
    ngspice whole
    set data [clock::load whole.txt {time clk_raw}]
    lassign [clock::edges [dict get $data time] [dict get $data clk_raw] $vdd] rises falls
    set transistor [expr {1e-6 / [clock::period $rises $settleFrom $wholeStop]}]

    set model [dict get $figures freq_mhz]
    puts [format "freq_error_pct = %.3f" [expr {100.0 * abs($model / $transistor - 1.0)}]]
    puts [format "freq_mhz = %.4f" $model]
    puts [format "vpp_mv = %.1f" [dict get $figures vpp_mv]]
    puts [format "phase_sign = %d" [dict get $figures phase_sign]]
    puts [format "wake_us = %.4f" [dict get $figures wake_us]]
    puts [format "whole_freq_mhz = %.4f" $transistor]
    puts [format "stage1_gain = %.3f" $gain]
    puts [format "turn_share = %.4f" $share]
    puts [format "turn_voltage_mv = %.2f" [expr {1e3 * $vturn}]]
    puts [format "sink_current_ua = %.4f" [expr {1e6 * [dict get $params sink_current_8]}]]
    puts [format "node_capacitance_ff = %.1f" [expr {1e15 * [dict get $params node_capacitance]}]]
    puts [format "turn_time_ns = %.2f" [expr {1e9 * [dict get $params turn_time]}]]
}

# The procs can be sourced by the tests without running the bench.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
