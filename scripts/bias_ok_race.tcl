#!/usr/bin/env tclsh
# Reference warning against the gate latch's closing edge, written to doc/bias_ok_race.txt

namespace eval race {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable halfPeriodNs 50.0
    variable steps 10
    variable earliest -3000.0
    variable latest 2000.0
    variable script [file normalize [info script]]
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# outcome of the released pulse at the warning's edge
# none: CLK stays below a tenth of the supply; whole: high for at least 95 % of CLK_RAW's high
# time; anything between is a runt.
proc race::classify {peakFrac highNs halfPeriodNs} {
    foreach {name value} [list peak_frac $peakFrac high_ns $highNs half_period_ns $halfPeriodNs] {
        if {![regexp $race::number $value]} {
            error "race: $name is '$value', not a number"
        }
    }
    if {$halfPeriodNs <= 0} {
        error "race: half_period_ns is $halfPeriodNs"
    }
    if {$peakFrac < 0.1} {
        return none
    }
    if {$highNs >= 0.95 * $halfPeriodNs} {
        return whole
    }
    return runt
}

# figures printed by one run
proc race::figures {log} {
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(offset_ps|high_ns|peak_frac) = (\S*)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {offset_ps high_ns peak_frac} {
        if {![dict exists $figures $name]} {
            error "race: the run printed no $name"
        }
        if {![regexp $race::number [dict get $figures $name]]} {
            error "race: $name is '[dict get $figures $name]', not a number"
        }
    }
    return $figures
}

proc race::simulate {corner offsetPs index} {
    variable root
    set folder [file join $root build bias_ok_race $corner $index]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $root benches bias_ok_race.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[string match ".param offset=*" $line]} {
            set line ".param offset=${offsetPs}p"
        }
        lappend body [string map [list ../build/ [file join $root build]/] $line]
    }
    set header [exec tclsh [file join $root scripts corner_header.tcl] $corner]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat [list [lindex $lines 0] $header] $body] \n]
    close $channel
    file copy -force [file join $root scripts spiceinit] [file join $folder .spiceinit]
    set status [catch {exec ngspice -b [file join $folder run.sp] 2>@1} log]
    if {[regexp -line {^.*[Ee]rror.*$} $log line]} {
        error "race: $corner at $offsetPs ps: $line"
    }
    set figures [race::figures $log]
    dict set figures class [race::classify [dict get $figures peak_frac] \
        [dict get $figures high_ns] $race::halfPeriodNs]
    return $figures
}

# The outcome goes from none to whole as the warning comes later, so two bisections of a fixed
# count find the last offset with no pulse and the first with a whole one. Runts can only lie
# between them.
proc race::corner {corner} {
    variable steps
    variable earliest
    variable latest
    set index 0
    set early [race::simulate $corner $earliest [incr index]]
    set late [race::simulate $corner $latest [incr index]]
    if {[dict get $early class] ne "none" || [dict get $late class] ne "whole"} {
        error "race: $corner: $earliest ps gives [dict get $early class] and $latest ps gives [dict get $late class]"
    }
    set bounds {}
    foreach want {none whole} {
        set low $earliest
        set high $latest
        for {set step 0} {$step < $steps} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            set class [dict get [race::simulate $corner $middle [incr index]] class]
            if {$want eq "none" ? $class eq "none" : $class ne "whole"} {
                set low $middle
            } else {
                set high $middle
            }
        }
        dict set bounds $want [list $low $high]
    }
    set lastNone [lindex [dict get $bounds none] 0]
    set firstWhole [lindex [dict get $bounds whole] 1]
    set middle [expr {($lastNone + $firstWhole) / 2.0}]
    set probe [race::simulate $corner $middle [incr index]]
    set resolution [expr {($latest - $earliest) / (1 << $steps)}]
    return [format "%s: no pulse up to %.1f ps, whole pulse from %.1f ps (offsets of the source edge, %.1f ps steps); window %.1f ps; at %.1f ps the warning fell %.1f ps from CLK_RAW's crossing and CLK was %s (high %.2f ns, peak %.2f of VDD)" \
        $corner $lastNone $firstWhole $resolution [expr {$firstWhole - $lastNone}] $middle \
        [dict get $probe offset_ps] [dict get $probe class] [dict get $probe high_ns] [dict get $probe peak_frac]]
}

proc race::main {corners} {
    variable root
    set output [file join $root doc bias_ok_race.txt]
    set report [list "SOKO reference warning against the gate latch's closing edge" "" \
        "Made by make bias-ok-race (tclsh scripts/bias_ok_race.tcl) from benches/bias_ok_race.sp: the" \
        "mapped sequencer alone in plain ngspice (schematic of the kit cells), CLK_RAW at 10 MHz through" \
        "a kit inverter, CLK through the macro's buf_4 into an inv_4 and 50 fF. BIAS_OK falls near the" \
        "eighth CLK_RAW rising edge, whose pulse is the fourth released one. A warning that falls" \
        "early enough stops that pulse, one late enough lets it through whole, and between the two" \
        "the latch may cut it. The window is the spread of source offsets in which the outcome is" \
        "neither, found by two bisections of $race::steps steps each." ""]
    set pipes {}
    foreach corner $corners {
        dict set pipes $corner [open |[list tclsh $race::script --corner $corner 2>@1]]
    }
    foreach corner $corners {
        set channel [dict get $pipes $corner]
        set text [string trim [read $channel]]
        if {[catch {close $channel} message]} {
            error "race: $corner failed: $text"
        }
        lappend report $text
    }
    set channel [open $output w]
    puts $channel [join $report \n]
    close $channel
    puts "bias_ok_race: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--corner"} {
        set status [catch {puts [race::corner [lindex $argv 1]]} message]
    } else {
        set status [catch {race::main [expr {[llength $argv] ? $argv : {tt slow fast}}]} message]
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
}
