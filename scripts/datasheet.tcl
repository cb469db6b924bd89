#!/usr/bin/env tclsh
# Datasheet runs at tt and their plots, into doc/datasheet_runs.txt and doc/datasheet_*.png

set root [file dirname [file dirname [file normalize [info script]]]]

# Figures of one signoff sim run, from its "BENCH tt ...: name=value, ..." lines
proc parse_figures {text bench} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp "^$bench tt\[^:\]*: (.*)\$" $line -> list]} {
            continue
        }
        foreach pair [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
                error "datasheet: cannot read '[string trim $pair]' in '$line'"
            }
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "datasheet: $key = $value is not a number in '$line'"
            }
            dict set figures $key $value
        }
    }
    return $figures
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

# tests source the procs above alone
if {[info exists ::datasheet_procs_only]} {
    return
}

cd $root
source [file join $root tools wave.tcl]
source [file join $root tools jitter.tcl]

set config datasheet/soko_datasheet.toml
set folder [file join $root build datasheet]
set parallel 2

set temperatures {-40 0 27 85 125}
set supplies {1.62 1.8 1.98}
set references {9 10 11}
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

# one signoff sim run a job: name, bench and its --at point ({} for the corner itself)
set jobs [list {waveforms waveforms {}} {noise noise {}} {nominal core_clock {}}]
foreach temperature $temperatures {
    if {$temperature != 27} {
        lappend jobs [list temp_$temperature core_clock temp=$temperature]
    }
}
foreach supply $supplies {
    if {$supply != 1.8} {
        lappend jobs [list vdd_$supply core_clock vdd=$supply]
    }
}
foreach reference $references {
    if {$reference != 10} {
        lappend jobs [list iref_$reference core_clock iref_ua=$reference]
    }
}
foreach code $codes {
    if {$code != 8} {
        lappend jobs [list code_$code core_clock trim_code=$code]
    }
}

set running 0
set results {}
set failures {}

proc start {} {
    global jobs running parallel config folder
    while {$running < $parallel && [llength $jobs] > 0} {
        set jobs [lassign $jobs job]
        lassign $job name bench point
        set out [file join $folder $name]
        file delete -force $out
        set command [list signoff sim $config $bench --corner tt --out $out]
        if {$point ne ""} {
            lappend command --at $point
        }
        puts "datasheet: $name"
        set pipe [open [list | {*}$command 2>@1] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $name $bench]
        dict set ::texts $pipe ""
        incr running
    }
}

proc collect {pipe name bench} {
    global running results failures jobs
    dict append ::texts $pipe [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    if {[catch {parse_figures [dict get $::texts $pipe] $bench} figures]} {
        lappend failures "$name: $figures"
        set figures {}
    } elseif {$status || [dict size $figures] == 0} {
        lappend failures "$name: signoff sim status $status, [dict size $figures] figures"
    }
    dict set results $name $figures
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

proc run_name {kind value nominal} {
    expr {$value == $nominal ? "nominal" : "${kind}_$value"}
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

if {[llength $failures]} {
    puts stderr "datasheet: runs failed:\n  [join $failures "\n  "]"
    exit 1
}

# recorded figures
set nominal [frequency nominal]
set lines [list "SOKO datasheet runs, made by make datasheet (tclsh scripts/datasheet.tcl)" "" \
    "The runs are signoff sim runs of" \
    "datasheet/soko_datasheet.toml at tt, with the drawn core extracted and the other blocks as" \
    "schematic. The frequency is that of CLK_RAW in the core-level clock deck (bias, core, triangle" \
    "buffer and comparator), over three settled periods, at TRIM = 8, 1.8 V, 27 C and IREF = 10 uA" \
    "unless a row names another point." "" "Frequency against temperature" ""]
foreach temperature $temperatures {
    set f [frequency [run_name temp $temperature 27]]
    lappend lines [format "  %4d C   %.4f MHz   %+6.2f %%" $temperature $f [expr {100.0 * ($f / $nominal - 1)}]]
}
set cold [frequency temp_-40]
set hot [frequency temp_125]
lappend lines "" [format "  -40 to 125 C: %.0f ppm/K" [expr {1e6 * [relative_slope $cold $hot $nominal 165]}]]

lappend lines "" "Frequency against supply" ""
foreach supply $supplies {
    set f [frequency [run_name vdd $supply 1.8]]
    lappend lines [format "  %.2f V   %.4f MHz   %+6.2f %%" $supply $f [expr {100.0 * ($f / $nominal - 1)}]]
}
set low [frequency vdd_1.62]
set high [frequency vdd_1.98]
lappend lines "" [format "  1.62 to 1.98 V: %+.2f %%/V" [expr {100.0 * [relative_slope $low $high $nominal 0.36]}]]

lappend lines "" "Frequency against IREF" ""
foreach reference $references {
    set f [frequency [run_name iref $reference 10]]
    lappend lines [format "  %2d uA   %.4f MHz   %+6.2f %%" $reference $f [expr {100.0 * ($f / $nominal - 1)}]]
}
set low [frequency iref_9]
set high [frequency iref_11]
lappend lines "" [format "  9 to 11 uA: %+.3f %% per %% of IREF" [expr {100.0 * [relative_slope $low $high $nominal 20]}]]

lappend lines "" "Frequency against trim code" "" "  code   MHz      f/f(8)   step"
set previous {}
set codeData {}
foreach code $codes {
    set f [frequency [run_name code $code 8]]
    set step [expr {$previous eq "" ? "" : [format "%+.2f %%" [expr {100.0 * ($f / $previous - 1)}]]}]
    lappend lines [format "  %4d   %.4f   %.4f   %s" $code $f [expr {$f / $nominal}] $step]
    lappend codeData [list $code $f]
    set previous $f
}

lappend lines "" "Period jitter estimate from .noise (core level, S1 and S2 held at mid-ramp, 100 kHz to 1 GHz)" ""
foreach key {period_ns turn_mv sink_ua threshold_ppm sink_ppm period_ppm period_jitter_ps iref_term_pct} {
    lappend lines [format "  %-22s %.4g" $key [figure noise $key]]
}
lappend lines "" [format "  IREF term of the same shares %+.3f %% per %%, measured above %+.3f %% per %%" \
    [figure noise iref_term_pct] [expr {100.0 * [relative_slope $low $high $nominal 20]}]]
write [file join $root doc datasheet_runs.txt] $lines
puts [join $lines \n]

# plot data
set data {}
foreach temperature $temperatures {
    lappend data "$temperature [frequency [run_name temp $temperature 27]]"
}
write [file join $folder freq_temp.dat] $data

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
set source "make datasheet, tt"
set plot [list \
    "set terminal pngcairo size 640,400 font 'sans,9' noenhanced" \
    "set grid" \
    "set key top right" \
    "" \
    "set output '[file join $root doc datasheet_freq_temp.png]'" \
    "set title 'Frequency against temperature, tt, 1.8 V, TRIM = 8 ($source, core level, drawn core extracted)' font 'sans,8'" \
    "set xlabel 'Temperature (C)'" \
    "set ylabel 'CLK_RAW frequency (MHz)'" \
    "plot '[file join $folder freq_temp.dat]' using 1:2 with linespoints pt 7 title 'tt'" \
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
