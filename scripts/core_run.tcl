#!/usr/bin/env tclsh
# Core-only frequency run at tt, slow and fast, written to doc/core_run.txt

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools wave.tcl]

namespace eval core_run {
    variable columns {time v(S1) v(S2) v(E1) v(E2) d1 d2 vgs_low vgs_high i_low i_high
        i_m1 i_m2 i_sink1 i_sink2 i_tail}

    # The turn starts where E1 - E2 has fallen to this share of its settled level. The figures are
    # taken over the last settleWindow seconds of the run.
    variable turnLevel 0.9
    variable settleWindow 3e-6
}

proc core_run::median {values} {
    if {[llength $values] == 0} {
        error "core_run: median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {0.5 * ([lindex $sorted $middle-1] + [lindex $sorted $middle])}]
}

proc core_run::mean {values} {
    if {[llength $values] == 0} {
        error "core_run: mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Columns of the samples from time from on, as a dict
proc core_run::window {data from} {
    set times [dict get $data time]
    set first [llength $times]
    for {set i 0} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] >= $from} {
            set first $i
            break
        }
    }
    set result {}
    dict for {name values} $data {
        dict set result $name [lrange $values $first end]
    }
    return $result
}

# Figures of one settled run: frequency, swing, turn voltages, turning share, m and gains
proc core_run::figures {data} {
    variable columns
    variable turnLevel
    variable settleWindow
    foreach column $columns {
        if {![dict exists $data $column]} {
            error "core_run: no column $column"
        }
    }
    set end [lindex [dict get $data time] end]
    if {$end <= $settleWindow} {
        error "core_run: the run is shorter than the settling window"
    }
    set data [window $data [expr {$end - $settleWindow}]]
    set times [dict get $data time]

    # differential swing
    set difference {}
    set capacitor {}
    foreach e1 [dict get $data v(E1)] e2 [dict get $data v(E2)] s1 [dict get $data v(S1)] s2 [dict get $data v(S2)] {
        lappend difference [expr {$e1 - $e2}]
        lappend capacitor [expr {$s1 - $s2}]
    }
    set magnitudes {}
    foreach value $difference {
        lappend magnitudes [expr {abs($value)}]
    }
    set swing [median $magnitudes]

    # frequency
    set rises [wave::crossings $times $difference 0 rise]
    set falls [wave::crossings $times $difference 0 fall]
    if {[llength $rises] < 3 || [llength $falls] < 3} {
        error "core_run: fewer than three turns each way in the settled window"
    }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / double([llength $rises] - 1)}]

    # turns
    # Before a rising crossing M1 is off and turns on, so M1 and its sink give the share there,
    # and M2 with its sink before a falling one.
    set threshold [expr {$turnLevel * $swing}]
    set lowTurns {}
    set highTurns {}
    set shares {}
    set onset {}
    set previous 0.0
    for {set i 0} {$i < [llength $times]} {incr i} {
        set value [lindex $difference $i]
        if {$value <= -$threshold} {
            set onset [list low $i]
        } elseif {$value >= $threshold} {
            set onset [list high $i]
        }
        if {$i > 0 && [llength $onset]} {
            lassign $onset side at
            set crossedUp [expr {$previous < 0 && $value >= 0}]
            set crossedDown [expr {$previous > 0 && $value <= 0}]
            if {$side eq "low" && $crossedUp} {
                lappend lowTurns [lindex $capacitor $at]
                lappend shares [expr {[lindex [dict get $data i_m1] $at] / [lindex [dict get $data i_sink1] $at]}]
                set onset {}
            } elseif {$side eq "high" && $crossedDown} {
                lappend highTurns [lindex $capacitor $at]
                lappend shares [expr {[lindex [dict get $data i_m2] $at] / [lindex [dict get $data i_sink2] $at]}]
                set onset {}
            }
        }
        set previous $value
    }
    if {[llength $lowTurns] < 2 || [llength $highTurns] < 2} {
        error "core_run: fewer than two whole turns each way"
    }

    # m from the replicas
    set slopes {}
    foreach low [dict get $data vgs_low] high [dict get $data vgs_high] \
            currentLow [dict get $data i_low] currentHigh [dict get $data i_high] {
        if {$currentLow <= 0 || $currentHigh <= $currentLow} {
            error "core_run: replica currents $currentLow and $currentHigh are out of order"
        }
        lappend slopes [expr {($high - $low) / log($currentHigh / $currentLow)}]
    }
    set m [median $slopes]

    # currents and gains
    set sink [mean [concat [dict get $data i_sink1] [dict get $data i_sink2]]]
    set tail [mean [dict get $data i_tail]]
    set drains {}
    foreach d1 [dict get $data d1] d2 [dict get $data d2] {
        lappend drains [expr {abs($d1 - $d2)}]
    }
    set stage1 [expr {[median $drains] / 2.0}]
    set turnHigh [mean $highTurns]
    set turnLow [mean $lowTurns]
    set peaks [list [tcl::mathfunc::max {*}$capacitor] [tcl::mathfunc::min {*}$capacitor]]

    return [dict create \
        f_mhz [expr {1e-6 / $period}] \
        swing_v $swing \
        turn_high_v $turnHigh \
        turn_low_v $turnLow \
        turn_share_of_swing [expr {0.5 * ($turnHigh - $turnLow) / $swing}] \
        capacitor_peak_v [expr {0.5 * ([lindex $peaks 0] - [lindex $peaks 1])}] \
        u [mean $shares] \
        m_mv [expr {1e3 * $m}] \
        swing_over_m [expr {$swing / $m}] \
        stage1_gain [expr {$stage1 / $m}] \
        balance_gain [expr {$stage1 / $m * $swing / (2.0 * $m)}] \
        i_ua [expr {1e6 * $sink}] \
        il_ua [expr {1e6 * $tail}]]
}

# One corner: deck with the corner header, ngspice, figures
proc core_run::simulate {root corner} {
    set folder [file join $root build core_run $corner]
    file mkdir $folder
    set header [exec tclsh [file join $root scripts corner_header.tcl] $corner]

    # The bench's relative includes are made absolute, because the deck runs in the build folder.
    set channel [open [file join $root benches core_run.sp]]
    set bench [split [read $channel] \n]
    close $channel
    set lines [list [lindex $bench 0] $header]
    foreach line [lrange $bench 1 end] {
        set line [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $line]
        if {[regexp {^\.include\s+\.\./(\S+)} $line -> path]} {
            set line ".include [file join $root $path]"
        }
        lappend lines $line
    }
    set deck [file join $folder core_run.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel

    set output [file join $folder core_run.txt]
    file delete $output
    set here [pwd]
    file copy -force [file join $root scripts spiceinit] [file join $folder .spiceinit]
    cd $folder
    set status [catch {exec ngspice -b core_run.sp > ngspice.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed at $corner: $message (see [file join $folder ngspice.log])"
    }
    if {![file exists $output]} {
        error "ngspice wrote no waveform at $corner (see [file join $folder ngspice.log])"
    }
    return [figures [wave::read $output]]
}

proc core_run::main {root} {
    set corners {tt slow fast}
    set names {f_mhz swing_v turn_high_v turn_low_v turn_share_of_swing capacitor_peak_v u m_mv
        swing_over_m stage1_gain balance_gain i_ua il_ua}
    set results {}
    set failures {}
    foreach corner $corners {
        puts "core run at $corner"
        if {[catch {core_run::simulate $root $corner} figures]} {
            lappend failures "$corner: $figures"
            dict set results $corner {}
        } else {
            dict set results $corner $figures
        }
    }

    set lines [list "SOKO core-only frequency run" "" \
        "Made by `make core-run` (tclsh scripts/core_run.tcl) from benches/core_run.sp at TRIM = 8." \
        "The turn starts where E1 - E2 has fallen to 90 % of its settled swing, and u is the share" \
        "of its sink current that the turning device then carries." ""]
    lappend lines [format "%-22s %10s %10s %10s" figure {*}$corners]
    foreach name $names {
        set row [format "%-22s" $name]
        foreach corner $corners {
            set figures [dict get $results $corner]
            if {[dict exists $figures $name]} {
                append row [format " %10.4g" [dict get $figures $name]]
            } else {
                append row [format " %10s" failed]
            }
        }
        lappend lines $row
    }
    foreach failure $failures {
        lappend lines "" "failed $failure"
    }
    file mkdir [file join $root doc]
    set channel [open [file join $root doc core_run.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    return [expr {[llength $failures] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [core_run::main $root]
}
