#!/usr/bin/env tclsh
# Operating-point table of every block at slow and fast and at the trim ends, written to doc/op_table.txt
#   tclsh scripts/op_table.tcl ?CORNER ...?   (default: slow fast)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools wave.tcl]
source [file join $root scripts trim_law.tcl]

set corners [expr {[llength $argv] ? $argv : {slow fast}}]
set codes {8 0 15}
set output [file join $root doc op_table.txt]
set work [file join $root build op_table]

# devices: instance path, polarity, what it does
set devices {
    xcore.xm1      n "timing device M1"
    xcore.xm2      n "timing device M2"
    xcore.xcas1    n "S1 sink cascode"
    xcore.xsink1_01 n "S1 sink, one of 42"
    xcore.xcas2    n "S2 sink cascode"
    xcore.xsink2_01 n "S2 sink, one of 42"
    xcore.xm3      n "swing device M3"
    xcore.xm4      n "swing device M4"
    xcore.xcast    n "IL tail cascode"
    xcore.xsinkt_1 n "IL tail sink, one of 8"
    xtri.xinp      n "buffer input, gate S2"
    xtri.xinn      n "buffer input, gate S1"
    xtri.xtailp    n "buffer tail, TRIP side"
    xtri.xtailn    n "buffer tail, TRIN side"
    xcomp.xshift1  n "level-shift pair"
    xcomp.xcas1    n "level-shift tail cascode"
    xcomp.xsink1   n "level-shift tail sink"
    xcomp.xgain1   n "gain pair"
    xcomp.xsink2   n "gain-stage tail"
    xcomp.xmirror1 p "gain-stage mirror"
    xbias.xmptat   n "PTAT device"
    xbias.xmpd     p "mirror diode"
    xbias.xmpdc    p "mirror diode cascode"
    xbias.xmpf     p "NBF mirror output"
    xbias.xmpfc    p "NBF mirror cascode"
    xbias.xmpc     p "NCAS mirror output"
    xbias.xmpcc    p "NCAS mirror cascode"
    xbias.xmpt     p "NBT mirror output"
    xbias.xmptc    p "NBT mirror cascode"
    xbias.xcasf    n "NBF cascode"
    xbias.xsinkf   n "NBF diode"
    xbias.xmpr     p "NTR mirror output"
    xbias.xmprc    p "NTR mirror cascode"
    xbias.xcast    n "NBT cascode"
    xbias.xdtf_01  n "NBT fixed diode, one of 34"
    xbias.xcasr    n "NTR cascode"
    xbias.xdtr     n "NTR diode"
}

# S2 parasitics taken from the devices, and the drawn core's wiring and p-well capacitance on S2
# from its extraction (S1 excluded), which the schematic does not carry
set s2Devices {
    xtri.xinp          n cgg   "buffer input gate"
    xcore.xm2          n cgs   "M2 gate to source"
    xcore.xcas2        n capbd "sink cascode drain junction"
    xcore.xpresetdummy p capbd "preset twin drain junction"
}
set s2Fixed {41e-15 "wiring and p-well, extracted"}
set timingCapacitor 3e-12

proc vector {path polarity parameter} {
    set model [expr {$polarity eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    return "@m.xdut.$path.m$model\[$parameter\]"
}

proc column {data name} {
    if {![dict exists $data $name]} {
        error "op_table: the run wrote no vector $name"
    }
    return [dict get $data $name]
}

# values inside the window
proc window {times values from to} {
    set inside {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend inside $value
        }
    }
    if {[llength $inside] == 0} {
        error "op_table: no samples between $from and $to"
    }
    return $inside
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc deck {corner code folder} {
    global root devices s2Devices env
    set header [exec tclsh [file join $root scripts corner_header.tcl] $corner]
    set saves {}
    foreach {path polarity role} $devices {
        lappend saves [vector $path $polarity vds] [vector $path $polarity vdsat] \
            [vector $path $polarity id]
    }
    foreach {path polarity parameter role} $s2Devices {
        lappend saves [vector $path $polarity $parameter]
    }
    lappend saves v(xdut.s1) v(xdut.s2) v(trip) v(trin) v(xdut.xtri.sp) v(xdut.xtri.sn) v(vdd)

    set lines [list "* SOKO operating points at $corner, TRIM = $code" $header]
    lappend lines ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    foreach file {spice/soko_bias.spice spice/soko_core.spice spice/soko_tri.spice spice/soko_comp.spice
            spice/soko_por.spice build/soko_seq.spice spice/soko.spice benches/include/fixture.sp} {
        if {![file readable [file join $root $file]]} {
            error "op_table: missing $file"
        }
        lappend lines ".include [file join $root $file]"
    }
    lappend lines {vbench vbench 0 {vdd}} {iset pref 0 10u} \
        {venable enin 0 pwl(0 0 200n 0 201n {vdd})} \
        .control "set num_threads=1" "alterparam trim_code=$code" reset "save [join $saves]" \
        "tran 1n 6u 0 1n" \
        "set wr_singlescale" "set wr_vecnames" "wrdata op.txt [join $saves]" .endc .end
    set channel [open [file join $folder op.sp] w]
    puts $channel [join $lines \n]
    close $channel
}

# Smallest |VDS| - |VDSAT| while the current lies between the two shares of its peak, as a list
# of margin, |VDS| and |VDSAT|, or empty if it never does
proc worstMargin {vds vdsat current low high} {
    set peak 0.0
    foreach value $current {
        set peak [expr {max($peak, abs($value))}]
    }
    set worst {}
    foreach drain $vds saturation $vdsat value $current {
        if {abs($value) < $low * $peak || abs($value) > $high * $peak} {
            continue
        }
        set margin [expr {abs($drain) - abs($saturation)}]
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin [expr {abs($drain)}] [expr {abs($saturation)}]]
        }
    }
    return $worst
}

proc table {corner code data core} {
    global devices s2Devices s2Fixed timingCapacitor
    set times [dict get $data time]
    set from 4e-6
    set to [lindex $times end]
    set lines {}
    lappend lines "Corner $corner, TRIM = $code, settled oscillation from 4 us to the end of the run" ""
    lappend lines [format "%-16s %-28s %9s %9s %9s %9s" device role "min |VDS|" "|VDSAT|" margin "at turn"]
    foreach {path polarity role} $devices {
        set vds [window $times [column $data [vector $path $polarity vds]] $from $to]
        set vdsat [window $times [column $data [vector $path $polarity vdsat]] $from $to]
        set current [window $times [column $data [vector $path $polarity id]] $from $to]
        lassign [worstMargin $vds $vdsat $current 0.5 1.0] margin drain saturation
        set turn [lindex [worstMargin $vds $vdsat $current 0.25 0.75] 0]
        set turn [expr {$turn eq "" ? "-" : [format %.3f $turn]}]
        lappend lines [format "%-16s %-28s %9.3f %9.3f %9.3f %9s" $path $role $drain $saturation $margin $turn]
    }

    # triangle buffer headroom
    set vdd [mean [window $times [column $data v(vdd)] $from $to]]
    set tail [tcl::mathfunc::min {*}[window $times [column $data v(xdut.xtri.sp)] $from $to] \
        {*}[window $times [column $data v(xdut.xtri.sn)] $from $to]]
    set output [tcl::mathfunc::min {*}[window $times [column $data v(trip)] $from $to] \
        {*}[window $times [column $data v(trin)] $from $to]]
    set sources [concat [window $times [column $data v(xdut.s1)] $from $to] \
        [window $times [column $data v(xdut.s2)] $from $to]]
    lappend lines "" [format "S1, S2 range: %.3f to %.3f V" [tcl::mathfunc::min {*}$sources] \
        [tcl::mathfunc::max {*}$sources]]
    lappend lines [format "Buffer tail headroom, lowest source: %.3f V" $tail]
    lappend lines [format "Buffer drain drop at the lowest output: %.3f V" [expr {$vdd - $output}]]

    # S-node parasitic
    set total 0.0
    lappend lines "" "S2 parasitic against C0 (3 pF), device values averaged over the window"
    foreach {path polarity parameter role} $s2Devices {
        set value [expr {abs([mean [window $times [column $data [vector $path $polarity $parameter]] $from $to]])}]
        set total [expr {$total + $value}]
        lappend lines [format "  %-32s %7.1f fF" $role [expr {1e15 * $value}]]
    }
    foreach {value role} $s2Fixed {
        set total [expr {$total + $value}]
        lappend lines [format "  %-32s %7.1f fF" $role [expr {1e15 * $value}]]
    }
    lappend lines [format "  %-32s %7.1f fF, %.1f %% of C0" total [expr {1e15 * $total}] \
        [expr {100.0 * $total / $timingCapacitor}]]

    # balanced-state figures from the core run
    lappend lines "" "Core run at the same corner and code (benches/core_run.sp)"
    foreach {name label} {f_mhz "frequency (MHz)" i_ua "sink current I (uA)" m_mv "m (mV)"
            swing_over_m "swing over m" stage1_gain "stage-1 gain R1*I/m" balance_gain "loop gain at balance"} {
        lappend lines [format "  %-32s %7.3f" $label [dict get $core $name]]
    }
    return $lines
}

if {[catch {
    set report [list "SOKO operating-point table" "" \
        "Made by make op-table (tclsh scripts/op_table.tcl) from whole-circuit transients of the" \
        "schematic at TRIM = 8, 0 and 15. A margin is the smallest |VDS| - |VDSAT| over the window" \
        "while the device carries at least half of its peak current, so a switching device is" \
        "judged only while it conducts. The column at turn takes the same while the device carries" \
        "25 to 75 % of its peak, which a switching device does only while it turns; a dash marks a" \
        "device whose current never falls there. A negative margin is a device out of saturation." \
        "The core figures come from a core run (core, bias, triangle buffer and comparator) at the" \
        "same corner and code." "" \
        "Every device that must stay saturated should keep 50 mV of margin. Two groups may fall" \
        "below it, and both are harmless. M1 and M2 leave saturation while each holds its source," \
        "which bends the end of each slope, and the triangle_linearity rows bound that bend. The" \
        "comparator's level-shift pair does so at fast only while it is fully steered and passes" \
        "the whole tail, and the duty and duty_mismatch rows show its delays still matched." ""]
    foreach corner $corners {
        foreach code $codes {
            set folder [file join $work $corner c$code]
            file mkdir $folder
            deck $corner $code $folder
            file copy -force [file join $root scripts spiceinit] [file join $folder .spiceinit]
            set here [pwd]
            cd $folder
            file delete op.txt
            set failed [catch {exec ngspice -b op.sp >& op.log}]
            cd $here
            if {$failed || ![file exists [file join $folder op.txt]]} {
                error "op_table: the run at $corner, TRIM = $code failed, see [file join $folder op.log]"
            }
            set core [trim_law::simulate $root op_$corner $corner {} {} $code]
            set data [wave::read [file join $folder op.txt]]
            set report [concat $report [table $corner $code $data $core] [list ""]]
        }
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel [join $report \n]
    close $channel
    puts "op_table: wrote $output"
} message]} {
    puts stderr $message
    exit 1
}
