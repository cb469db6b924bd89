#!/usr/bin/env tclsh
# Datasheet runs and their plots, into doc/datasheet_runs.txt and doc/datasheet_*.png

set root [file dirname [file dirname [file normalize [info script]]]]

# Figures of one signoff sim run, from its "BENCH CORNER ?POINT?: name=value, ..." lines, as a
# dict from the point ({} for the corner itself) to the figures there
proc parse_run {text bench {corner tt}} {
    set runs {}
    foreach line [split $text \n] {
        if {![regexp "^$bench ${corner}( \[^:\]*)?: (.*)\$" $line -> point list]} {
            continue
        }
        set point [string trim $point]
        set figures {}
        foreach pair [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
                error "datasheet: cannot read '[string trim $pair]' in '$line'"
            }
            if {![is_number $value]} {
                error "datasheet: $key = $value is not a number in '$line'"
            }
            dict set figures $key $value
        }
        if {[dict exists $runs $point]} {
            error "datasheet: [string trim "$bench $corner $point"] is printed twice"
        }
        dict set runs $point $figures
    }
    return $runs
}

# Figures at the corner itself, or at the one point of a run moved with --at
proc parse_figures {text bench {corner tt}} {
    set runs [parse_run $text $bench $corner]
    if {[dict exists $runs {}]} {
        return [dict get $runs {}]
    }
    if {[dict size $runs] > 1} {
        error "datasheet: $bench $corner printed [dict size $runs] points and none at the corner itself"
    }
    if {[dict size $runs] == 1} {
        return [lindex [dict values $runs] 0]
    }
    return {}
}

proc is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Change from low to high over the span, as a share of the nominal value
proc relative_slope {low high nominal span} {
    foreach value [list $low $high $nominal $span] {
        if {![string is double -strict $value]} {
            error "datasheet: '$value' is not a number"
        }
    }
    if {$nominal == 0 || $span == 0} {
        error "datasheet: zero nominal value or span"
    }
    expr {($high - $low) / double($nominal) / $span}
}

# Frequency points of a tempco or trim_drift run, from its "point T C V V I uA: F MHz" lines, as
# {temperature supply reference frequency} in the order printed
proc parse_points {text} {
    set points {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^point\M} $line]} {
            continue
        }
        if {![regexp {^point\s+(\S+)\s+C\s+(\S+)\s+V\s+(\S+)\s+uA:\s+(\S+)\s+MHz$} $line -> temperature supply reference frequency]} {
            error "datasheet: cannot read '$line'"
        }
        foreach value [list $temperature $supply $reference $frequency] {
            if {![is_number $value]} {
                error "datasheet: '$value' is not a number in '$line'"
            }
        }
        if {$frequency <= 0} {
            error "datasheet: no frequency in '$line'"
        }
        if {![catch {point_frequency $points $temperature $supply $reference}]} {
            error "datasheet: the point at $temperature C, $supply V, $reference uA is given twice"
        }
        lappend points [list $temperature $supply $reference $frequency]
    }
    return $points
}

# Frequency of the point at a temperature, supply and reference
proc point_frequency {points temperature supply reference} {
    foreach point $points {
        lassign $point atTemperature atSupply atReference frequency
        if {abs($atTemperature - $temperature) < 1e-6 && abs($atSupply - $supply) < 1e-6
                && abs($atReference - $reference) < 1e-6} {
            return $frequency
        }
    }
    error "datasheet: no point at $temperature C, $supply V, $reference uA"
}

# Points printed in a run's output text, or else in the bench's own log
proc run_points {text log} {
    set points [parse_points $text]
    if {[llength $points] == 0 && [file readable $log]} {
        set channel [open $log]
        set points [parse_points [read $channel]]
        close $channel
    }
    if {[llength $points] == 0} {
        error "datasheet: no point printed and none in $log"
    }
    return $points
}

# Rows that a signoff sim run judged and missed, as printed
proc missed_rows {text} {
    regexp -all -inline -line {^row \S+, missed .*$} $text
}

# signoff sim exits with 1 when a row it judges is missed, and the run's figures still stand then.
# Any other non-zero status fails the run.
proc run_accepted {status text} {
    expr {$status == 0 || ($status == 1 && [llength [missed_rows $text]] > 0)}
}

# tests source the procs above alone
if {[info exists ::datasheet_procs_only]} {
    return
}

cd $root
source [file join $root tools wave.tcl]
source [file join $root tools jitter.tcl]
source [file join $root tools trim_search.tcl]

set config datasheet/soko_datasheet.toml
set project signoff/soko.toml
set folder [file join $root build datasheet]
set parallel 2

set corners {tt slow fast}
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set temperatures {-40 0 27 85 125}
set driftTemperatures {-40 27 125}
set supplies {1.62 1.8 1.98}
set references {8 10 12}
set goal 2.0

# one signoff sim run a job: name, configuration, bench, corner and --at point ({} for none)
set jobs {}
foreach corner $corners {
    foreach bench {triangle trim_drift tempco sleep} {
        lappend jobs [list ${bench}_$corner $project $bench $corner {}]
    }
}
lappend jobs [list waveforms $config waveforms tt {}] [list noise $config noise tt {}] \
    [list nominal $config core_clock tt {}]
foreach code $codes {
    if {$code != 8} {
        lappend jobs [list code_$code $config core_clock tt trim_code=$code]
    }
}

set names [lmap job $jobs {lindex $job 0}]
set running 0
set results {}
set runs {}
set outputs {}
set failures {}

proc start {} {
    global jobs running parallel folder
    while {$running < $parallel && [llength $jobs] > 0} {
        set jobs [lassign $jobs job]
        lassign $job name config bench corner point
        set out [file join $folder $name]
        file delete -force $out
        set command [list signoff sim $config $bench --corner $corner --out $out]
        if {$point ne ""} {
            lappend command --at $point
        }
        puts "datasheet: $name"
        set pipe [open [list | {*}$command 2>@1] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $name $bench $corner]
        dict set ::texts $pipe ""
        incr running
    }
}

proc collect {pipe name bench corner} {
    global running results outputs failures jobs
    dict append ::texts $pipe [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set text [dict get $::texts $pipe]
    write [file join $::folder $name.txt] [list $text]
    if {[catch {
        set figures [parse_figures $text $bench $corner]
        dict set ::runs $name [parse_run $text $bench $corner]
    } message]} {
        lappend failures "$name: $message"
        set figures {}
    } elseif {![run_accepted $status $text] || [dict size $figures] == 0} {
        lappend failures "$name: signoff sim status $status, [dict size $figures] figures"
    }
    dict set results $name $figures
    dict set outputs $name $text
    incr running -1
    start
    if {$running == 0 && [llength $jobs] == 0} {
        set ::done 1
    }
}

proc figure {name key} {
    global results
    if {![dict exists $results $name $key]} {
        error "datasheet: run $name gave no $key"
    }
    set value [dict get $results $name $key]
    if {![string is double -strict $value]} {
        error "datasheet: run $name gave $key = $value"
    }
    return $value
}

proc frequency {name} {
    figure $name freq_mhz
}

proc change {value reference} {
    expr {100.0 * ($value / $reference - 1)}
}

proc write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

file mkdir $folder
start
vwait done

# period jitter from the noise run's spectra
set noiseRun [file join $folder noise spec noise tt]
if {[catch {
    set spectra [jitter::spectra [file join $noiseRun noise.txt]]
    set period [jitter::logPeriod [file join $noiseRun run.log]]
    dict set results noise [dict merge [dict get $results noise] [jitter::figures $spectra $period]]
} message]} {
    lappend failures "noise: $message"
}

# frequency points of the temperature and trimmed-part runs
set tempco {}
set drift {}
foreach corner $corners {
    if {[catch {
        set points [run_points [dict get $outputs tempco_$corner] \
            [file join $folder tempco_$corner spec tempco $corner command.log]]
        foreach temperature $temperatures {
            dict set tempco $corner temp $temperature [point_frequency $points $temperature 1.8 10]
        }
        foreach supply $supplies {
            dict set tempco $corner vdd $supply [point_frequency $points 27 $supply 10]
        }
        foreach reference $references {
            dict set tempco $corner iref $reference [point_frequency $points 27 1.8 $reference]
        }
    } message]} {
        lappend failures "tempco_$corner: $message"
    }
    if {[catch {
        set points [run_points [dict get $outputs trim_drift_$corner] \
            [file join $folder trim_drift_$corner spec trim_drift $corner command.log]]
        foreach temperature $driftTemperatures {
            dict set drift $corner temp $temperature [point_frequency $points $temperature 1.8 10]
        }
        foreach supply $supplies {
            dict set drift $corner vdd $supply [point_frequency $points 27 $supply 10]
        }
    } message]} {
        lappend failures "trim_drift_$corner: $message"
    }
}

if {[llength $failures]} {
    puts stderr "datasheet: runs failed:\n  [join $failures "\n  "]"
    exit 1
}

set processes {tt "tt, nominal R and C" slow "ss, high R and C" fast "ff, low R and C"}

# recorded figures
set lines [list "SOKO datasheet runs, made by make datasheet (tclsh scripts/datasheet.tcl)" "" \
    "Every run is a signoff sim run with the drawn core extracted and the other blocks as schematic." \
    "The tempco, trim_drift, triangle and sleep runs are runs of signoff/soko.toml at the corners tt," \
    "slow and fast, and the bench sets its own temperature and supply where a point names them. The" \
    "other runs are runs of datasheet/soko_datasheet.toml at tt. The frequency is that of CLK_RAW in" \
    "the core-level circuit (bias, core, triangle buffer and comparator), at TRIM = 8, 1.8 V, 27 C" \
    "and IREF = 10 uA unless a row names another point. The triangle and sleep runs are whole-circuit" \
    "runs with the sequencer as mapped kit cells."]

lappend lines "" "Frequency against temperature, supply and IREF at TRIM = 8 (tempco)"
foreach corner $corners {
    set nominal [dict get $tempco $corner temp 27]
    lappend lines "" "  $corner ([dict get $processes $corner])"
    foreach temperature $temperatures {
        set f [dict get $tempco $corner temp $temperature]
        lappend lines [format "    %4d C            %.4f MHz   %+6.2f %%" $temperature $f [change $f $nominal]]
    }
    foreach supply {1.62 1.98} {
        set f [dict get $tempco $corner vdd $supply]
        lappend lines [format "    %.2f V, 27 C     %.4f MHz   %+6.2f %%" $supply $f [change $f $nominal]]
    }
    foreach reference {8 12} {
        set f [dict get $tempco $corner iref $reference]
        lappend lines [format "    IREF %2d uA, 27 C %.4f MHz   %+6.2f %%" $reference $f [change $f $nominal]]
    }
    lappend lines [format "    bench figures: drift_pct %.3f, supply_pct %.3f, iref_pct %.3f, drift_middle_pct %.3f, f27_mhz %.4f" \
        [figure tempco_$corner drift_pct] [figure tempco_$corner supply_pct] [figure tempco_$corner iref_pct] \
        [figure tempco_$corner drift_middle_pct] [figure tempco_$corner f27_mhz]]
}

lappend lines "" [format "Trimmed part against temperature and supply (trim_drift), change from %.2f MHz" $goal] \
    [format "  The trim procedure aims at %.2f MHz times %.3f, %.4f MHz (tools/trim_search.tcl)." \
        $trim_search::target $trim_search::centring [trim_search::aim]]
foreach corner $corners {
    lappend lines "" [format "  %s (%s), code %d" $corner [dict get $processes $corner] \
        [expr {int([figure trim_drift_$corner code])}]]
    foreach temperature $driftTemperatures {
        set f [dict get $drift $corner temp $temperature]
        lappend lines [format "    %4d C, 1.80 V   %.4f MHz   %+6.2f %%" $temperature $f [change $f $goal]]
    }
    foreach supply {1.62 1.98} {
        set f [dict get $drift $corner vdd $supply]
        lappend lines [format "    27 C, %.2f V     %.4f MHz   %+6.2f %%" $supply $f [change $f $goal]]
    }
    lappend lines [format "    worst_pct %.3f" [figure trim_drift_$corner worst_pct]]
}

set nominal [frequency nominal]
lappend lines "" "Frequency against trim code at tt (core_clock)" "" "  code   MHz      f/f(8)   step"
set previous {}
set codeData {}
foreach code $codes {
    set f [frequency [expr {$code == 8 ? "nominal" : "code_$code"}]]
    set step [expr {$previous eq "" ? "" : [format "%+.2f %%" [change $f $previous]]}]
    lappend lines [format "  %4d   %.4f   %.4f   %s" $code $f [expr {$f / $nominal}] $step]
    lappend codeData [list $code $f]
    set previous $f
}

lappend lines "" "Triangle, whole circuit (triangle)" "" \
    "  corner   code   peak-to-peak   nonlinearity   linear range" \
    "                  (mV)           (%)            (% of peak-to-peak)"
foreach corner $corners {
    foreach code {8 0 15} {
        set point [expr {$code == 8 ? "" : "trim_code=$code"}]
        if {![dict exists $runs triangle_$corner $point]} {
            error "datasheet: run triangle_$corner gave no figures at TRIM = $code"
        }
        set figures [dict get $runs triangle_$corner $point]
        foreach key {vpp_mv nonlin_pct linear_range_pct} {
            if {![dict exists $figures $key]} {
                error "datasheet: run triangle_$corner gave no $key at TRIM = $code"
            }
        }
        lappend lines [format "  %-6s   %4d   %8.1f       %8.2f       %8.1f" $corner $code \
            [dict get $figures vpp_mv] [dict get $figures nonlin_pct] [dict get $figures linear_range_pct]]
    }
}

lappend lines "" "Sleep current with IREF, whole circuit (sleep)" ""
foreach corner $corners {
    lappend lines [format "  %-6s   %.3g nA" $corner [figure sleep_$corner isleep_na]]
}

lappend lines "" "Rows judged and missed by signoff sim in these runs" "" \
    "  signoff sim judges every row of the configuration at the corner it runs, so a row whose limit" \
    "  holds at one corner alone can show here as missed at another." ""
set missed 0
foreach name $names {
    foreach row [missed_rows [dict get $outputs $name]] {
        lappend lines "  $name: $row"
        incr missed
    }
}
if {$missed == 0} {
    lappend lines "  none"
}

set low [dict get $tempco tt iref 8]
set high [dict get $tempco tt iref 12]
set irefSlope [expr {100.0 * [relative_slope $low $high [dict get $tempco tt iref 10] 40]}]
lappend lines "" "Period jitter estimate from .noise (core level, S1 and S2 held at mid-ramp, 100 kHz to 1 GHz)" ""
foreach key {period_ns turn_mv sink_ua threshold_ppm sink_ppm period_ppm period_jitter_ps iref_term_pct} {
    lappend lines [format "  %-22s %.4g" $key [figure noise $key]]
}
lappend lines "" [format "  IREF term of the same shares %+.3f %% per %%, measured by tempco at tt %+.3f %% per %%" \
    [figure noise iref_term_pct] $irefSlope]
write [file join $root doc datasheet_runs.txt] $lines
puts [join $lines \n]

# plot data
set data {}
foreach temperature $temperatures {
    lappend data [join [list $temperature {*}[lmap corner {slow tt fast} {dict get $tempco $corner temp $temperature}]]]
}
write [file join $folder freq_temp.dat] $data

set data {}
foreach temperature $driftTemperatures {
    lappend data [join [list $temperature {*}[lmap corner {slow tt fast} {
        format %.4f [change [dict get $drift $corner temp $temperature] $goal]}]]]
}
write [file join $folder drift_temp.dat] $data
set data {}
foreach supply $supplies {
    set key [expr {$supply == 1.8 ? "temp" : "vdd"}]
    set at [expr {$supply == 1.8 ? 27 : $supply}]
    lappend data [join [list $supply {*}[lmap corner {slow tt fast} {
        format %.4f [change [dict get $drift $corner $key $at] $goal]}]]]
}
write [file join $folder drift_vdd.dat] $data

# The process-corner columns at 27 C and 1.8 V come from the trim law's table.
set law {}
set channel [open [file join $root doc trim_law.txt]]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\d+)\s+([\d.]+)\s+\S+\s+([\d.]+)\s+\S+\s+([\d.]+)\s+\S+\s+([\d.]+)\s+\S+\s+([\d.]+)\s+\S+\s*$} \
            $line -> code tt slow fast ss27 ff27]} {
        dict set law $code [list $ss27 $ff27]
    }
}
close $channel
if {[dict size $law] != 16} {
    error "datasheet: doc/trim_law.txt gives [dict size $law] codes, expected 16"
}
set data {}
foreach row $codeData {
    lassign $row code f
    lappend data "$code $f [join [dict get $law $code]]"
}
write [file join $folder freq_code.dat] $data

set wave [wave::read [file join $folder waveforms spec waveforms tt waveforms.txt]]
set columns {time v(en) v(xdut.run) v(xdut.clk_raw) v(clk) v(ready) v(trip) v(trin)}
foreach column $columns {
    if {![dict exists $wave $column]} {
        error "datasheet: the waveform run has no $column"
    }
}
set data {}
foreach time [dict get $wave time] en [dict get $wave v(en)] run [dict get $wave v(xdut.run)] \
        raw [dict get $wave v(xdut.clk_raw)] clk [dict get $wave v(clk)] ready [dict get $wave v(ready)] \
        trip [dict get $wave v(trip)] trin [dict get $wave v(trin)] {
    lappend data [format "%.4f %.4f %.4f %.4f %.4f %.4f %.2f" [expr {$time * 1e6}] $en $run $raw $clk \
        $ready [expr {1000.0 * ($trip - $trin)}]]
}
write [file join $folder wave.dat] $data

# plots
set source "make datasheet"
set codeTitles [lmap corner {slow tt fast} {
    format "%s, code %d" [dict get $processes $corner] [expr {int([figure trim_drift_$corner code])}]
}]
set plot [list \
    "set terminal pngcairo size 640,400 font 'sans,9' noenhanced" \
    "set grid" \
    "set key top right" \
    "" \
    "set output '[file join $root doc datasheet_freq_temp.png]'" \
    "set title 'Frequency against temperature, 1.8 V, TRIM = 8 ($source, tempco, core level, drawn core extracted)' font 'sans,8'" \
    "set xlabel 'Temperature (C)'" \
    "set ylabel 'CLK_RAW frequency (MHz)'" \
    "set yrange \[1.4:2.6\]" \
    "set key at graph 0.98, graph 0.74" \
    "plot '[file join $folder freq_temp.dat]' using 1:2 with linespoints pt 5 title 'ss, high R and C', \
        '' using 1:3 with linespoints pt 7 title 'tt', \
        '' using 1:4 with linespoints pt 9 title 'ff, low R and C'" \
    "unset yrange" \
    "set key top right" \
    "" \
    "set output '[file join $root doc datasheet_trim_drift.png]'" \
    "set multiplot layout 1,2 title 'Trimmed part, change from 2.00 MHz ($source, trim_drift, core level, drawn core extracted)' font 'sans,8'" \
    "set title '1.8 V' font 'sans,8'" \
    "set xlabel 'Temperature (C)'" \
    "set ylabel 'Change from 2.00 MHz (%)'" \
    "set yrange \[-5:3\]" \
    "set xrange \[-50:135\]" \
    "set key inside left bottom Left reverse" \
    "plot '[file join $folder drift_temp.dat]' using 1:2 with linespoints pt 5 title '[lindex $codeTitles 0]', \
        '' using 1:3 with linespoints pt 7 title '[lindex $codeTitles 1]', \
        '' using 1:4 with linespoints pt 9 title '[lindex $codeTitles 2]', \
        -3 with lines dt 2 lc rgb 'gray40' title '+/-3 %', 3 with lines dt 2 lc rgb 'gray40' notitle" \
    "set title '27 C' font 'sans,8'" \
    "set xlabel 'Supply (V)'" \
    "set xrange \[1.6:2.0\]" \
    "plot '[file join $folder drift_vdd.dat]' using 1:2 with linespoints pt 5 notitle, \
        '' using 1:3 with linespoints pt 7 notitle, \
        '' using 1:4 with linespoints pt 9 notitle, \
        -3 with lines dt 2 lc rgb 'gray40' notitle, 3 with lines dt 2 lc rgb 'gray40' notitle" \
    "unset multiplot" \
    "unset xrange" \
    "unset yrange" \
    "" \
    "set output '[file join $root doc datasheet_freq_code.png]'" \
    "set title 'Frequency against trim code at 27 C, 1.8 V (tt: $source, extracted; ss, ff: make trim-law, schematic)' font 'sans,8'" \
    "set xlabel 'TRIM code'" \
    "set ylabel 'Frequency (MHz)'" \
    "set xrange \[-0.5:15.5\]" \
    "set xtics 1" \
    "set key top left" \
    "plot '[file join $folder freq_code.dat]' using 1:2 with linespoints pt 7 title 'tt', \
        '' using 1:3 with linespoints pt 5 title 'ss, high R and C', \
        '' using 1:4 with linespoints pt 9 title 'ff, low R and C', \
        1.94 with lines dt 2 lc rgb 'gray40' title '2.00 MHz +/-3 %', 2.06 with lines dt 2 lc rgb 'gray40' notitle" \
    "" \
    "unset xrange" \
    "set xtics autofreq" \
    "set key top right" \
    "set output '[file join $root doc datasheet_triangle.png]'" \
    "set title 'Triangle and clock, tt, TRIM = 8 ($source, whole circuit, drawn core extracted)' font 'sans,8'" \
    "set xlabel 'Time (us)'" \
    "set ylabel 'TRIP - TRIN (mV)'" \
    "set y2label 'CLK (V)'" \
    "set ytics nomirror" \
    "set y2tics" \
    "set y2range \[-0.2:5\]" \
    "set xrange \[4.6:5.8\]" \
    "set yrange \[-450:600\]" \
    "plot '[file join $folder wave.dat]' using 1:7 with lines lw 2 title 'TRIP - TRIN', \
        '' using 1:5 axes x1y2 with lines title 'CLK'" \
    "" \
    "unset y2label" \
    "unset y2tics" \
    "unset y2range" \
    "set ytics mirror" \
    "set output '[file join $root doc datasheet_wakeup.png]'" \
    "set title 'Wake-up from EN, tt, TRIM = 8 ($source, whole circuit, drawn core extracted)' font 'sans,8'" \
    "set xlabel 'Time (us)'" \
    "set ylabel 'Signals, offset by 2.2 V'" \
    "set xrange \[0:4\]" \
    "set yrange \[-0.3:10.9\]" \
    "set ytics ('READY' 0, 'CLK' 2.2, 'CLK_RAW' 4.4, 'RUN' 6.6, 'EN' 8.8)" \
    "plot '[file join $folder wave.dat]' using 1:(\$2 + 8.8) with lines notitle, \
        '' using 1:(\$3 + 6.6) with lines notitle, \
        '' using 1:(\$4 + 4.4) with lines notitle, \
        '' using 1:(\$5 + 2.2) with lines notitle, \
        '' using 1:6 with lines notitle"]
write [file join $folder plots.gp] $plot
exec gnuplot [file join $folder plots.gp] 2>@1
puts "datasheet: plots written to doc/datasheet_*.png"
