# Tests of the triangle measurement (tools/post_triangle.tcl)

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc triangleFigures {file} {
    postFigures post_triangle.tcl [list $file]
}

# A bow of b*span*4s(1-s) fitted over the central 80 % of a slope leaves 8/3*b*0.4^2 of the span
# at the window's ends, 0.853 % for a bow of 2 %. The cases are sampled every 2 ns, so the outer
# samples of the window may fall up to 2 ns inside it, which can lower the answer by about 2 %.
set bowed 0.853
set bowTolerance 0.03

test triangle-nominal "500 mV triangle bowed by 2 %" -body {
    set result [triangleFigures [file join $cases triangle_nominal.txt]]
    list [near [dict get $result vpp_mv] 500 0.5] \
        [near [dict get $result nonlin_pct] $bowed $bowTolerance] \
        [dict get $result phase_sign]
} -result {1 1 1}

test triangle-double "twice the amplitude reads twice the peak-to-peak, same nonlinearity" -body {
    set result [triangleFigures [file join $cases triangle_double.txt]]
    list [near [dict get $result vpp_mv] 1000 1] [near [dict get $result nonlin_pct] $bowed $bowTolerance]
} -result {1 1}

test triangle-inverted "swapped outputs give phase_sign -1" -body {
    set result [triangleFigures [file join $cases triangle_inverted.txt]]
    list [dict get $result phase_sign] [near [dict get $result vpp_mv] 500 0.5]
} -result {-1 1}

test triangle-bow-rising "the worst slope is found when it rises" -body {
    near [dict get [triangleFigures [file join $cases triangle_bow_rising.txt]] nonlin_pct] $bowed $bowTolerance
} -result 1

test triangle-bow-falling "the worst slope is found when it falls" -body {
    near [dict get [triangleFigures [file join $cases triangle_bow_falling.txt]] nonlin_pct] $bowed $bowTolerance
} -result 1

test triangle-small-early "the smallest span is found early in the run" -body {
    near [dict get [triangleFigures [file join $cases triangle_small_early.txt]] vpp_mv] 450 0.5
} -result 1

test triangle-small-late "the smallest span is found late in the run" -body {
    near [dict get [triangleFigures [file join $cases triangle_small_late.txt]] vpp_mv] 450 0.5
} -result 1

test triangle-straight "straight slopes are linear over the whole peak-to-peak" -body {
    set result [triangleFigures [file join $cases triangle_straight.txt]]
    list [near [dict get $result linear_range_pct] 100 0.01] [near [dict get $result nonlin_pct] 0 0.01]
} -result {1 1}

test triangle-bowed-range "a 2 % bow stays within 2 % of the central line to the turns" -body {
    near [dict get [triangleFigures [file join $cases triangle_nominal.txt]] linear_range_pct] 100 0.01
} -result 1

# The bend cases slow the last 10 % of the span of one direction's slopes fivefold, and the last
# 5 % of the other's. Such a slope leaves the line by 4 % of the span for every 1 % it climbs past
# the knee, so its range ends at 90.5 %, against 95.5 % for the other direction.
test triangle-bend-rising "the narrowest linear range is found on rising slopes" -body {
    near [dict get [triangleFigures [file join $cases triangle_bend_rising.txt]] linear_range_pct] 90.5 0.1
} -result 1

test triangle-bend-falling "the narrowest linear range is found on falling slopes" -body {
    near [dict get [triangleFigures [file join $cases triangle_bend_falling.txt]] linear_range_pct] 90.5 0.1
} -result 1

test triangle-mixed "a direction that changes against the clock fails" -body {
    postError post_triangle.tcl [list [file join $cases triangle_mixed.txt]]
} -match glob -result "post_triangle: triangle direction against CLK_RAW changes between slopes*"

test triangle-missing "a missing file fails" -body {
    postError post_triangle.tcl [list [file join $cases triangle_absent.txt]]
} -match glob -result "post_triangle: wave: cannot read *triangle_absent.txt"

test triangle-garbled "a file with a field that is not a number fails" -setup {
    set garbled [file join [temporaryDirectory] triangle_garbled.txt]
    set source [open [file join $cases triangle_nominal.txt] r]
    set lines [split [read $source] \n]
    close $source
    set lines [lreplace $lines 400 400 " 7.98e-07 1.1 0.9x 1.8"]
    set channel [open $garbled w]
    puts -nonewline $channel [join $lines \n]
    close $channel
} -body {
    postError post_triangle.tcl [list $garbled]
} -cleanup {
    file delete $garbled
} -match glob -result "post_triangle: wave: *triangle_garbled.txt line *: '0.9x' is not a number"

test triangle-no-clock "a file without CLK_RAW fails" -setup {
    set partial [file join [temporaryDirectory] triangle_partial.txt]
    set channel [open $partial w]
    puts $channel " time v(trip) v(trin)"
    for {set i 0} {$i < 100} {incr i} {
        puts $channel " [expr {$i * 1e-8}] 1.0 1.0"
    }
    close $channel
} -body {
    postError post_triangle.tcl [list $partial]
} -cleanup {
    file delete $partial
} -match exact -result "post_triangle: no column for clk_raw"

cleanupTests
