#!/usr/bin/env tclsh
# Writes the triangle_*.txt cases for tests/test_post_triangle.tcl (generated files, committed with this script)
#   tclsh tests/cases/make_triangle_cases.tcl

set here [file dirname [file normalize [info script]]]
set vdd 1.8
set halfPeriod 250e-9
set lag 4e-9
set edge 1e-9
set step 2e-9
set slopeCount 14
set flipIndex 1000
set bends {}
set slowdown 5.0

# Turning points of the difference, alternating low and high, each slope bowed by a fraction of its span.
# A bow of b is b*span*4s(1-s) at the fraction s of the slope, so it vanishes at the turning points.
proc difference {turns bows time} {
    global halfPeriod lag
    set index [expr {int(floor(($time - $lag) / $halfPeriod))}]
    set index [expr {max(0, min($index, [llength $bows] - 1))}]
    set fraction [expr {($time - $lag) / $halfPeriod - $index}]
    set fraction [bend $index [expr {max(0.0, min($fraction, 1.0))}]]
    set from [lindex $turns $index]
    set to [lindex $turns $index+1]
    set span [expr {abs($to - $from)}]
    return [expr {$from + ($to - $from) * $fraction + [lindex $bows $index] * $span * 4 * $fraction * (1 - $fraction)}]
}

# Share of the slope's span reached at a share of its time. The last bend share of the span of
# each slope listed in bends is covered slowdown times slower than the rest, with a sharp knee.
proc bend {index fraction} {
    global bends slowdown
    set share [expr {$index < [llength $bends] ? [lindex $bends $index] : 0.0}]
    if {$share <= 0} {
        return $fraction
    }
    set knee [expr {(1 - $share) / (1 - $share + $share * $slowdown)}]
    if {$fraction <= $knee} {
        return [expr {$fraction / $knee * (1 - $share)}]
    }
    return [expr {1 - $share + $share * ($fraction - $knee) / (1 - $knee)}]
}

# Clock high during even slopes, with 1 ns edges at the slope boundaries. From the slope
# flipIndex on, the clock is inverted.
proc clockHigh {index} {
    global flipIndex
    expr {($index % 2 == 0) != ($index >= $flipIndex)}
}

proc clock {time} {
    global halfPeriod edge vdd
    set index [expr {int(floor($time / $halfPeriod))}]
    set into [expr {$time - $index * $halfPeriod}]
    set level [expr {[clockHigh $index] ? $vdd : 0.0}]
    set previous [expr {[clockHigh [expr {$index - 1}]] ? $vdd : 0.0}]
    if {$index > 0 && $into < $edge} {
        return [expr {$previous + ($level - $previous) * $into / $edge}]
    }
    return $level
}

# sign 1 puts the rising difference on TRIP - TRIN, -1 swaps the outputs
proc writeCase {name turns bows {sign 1}} {
    global here halfPeriod step slopeCount
    set end [expr {$slopeCount * $halfPeriod}]
    set channel [open [file join $here $name] w]
    puts $channel " time v(trip) v(trin) v(xdut.clk_raw)"
    for {set i 0} {$i * $step <= $end} {incr i} {
        set time [expr {$i * $step}]
        set value [expr {$sign * [difference $turns $bows $time]}]
        puts $channel [format " %.6e %.5f %.5f %.5f" $time \
                [expr {1.0 + $value / 2}] [expr {1.0 - $value / 2}] [clock $time]]
    }
    close $channel
}

# Turning points for slopeCount slopes between -amplitude and +amplitude
proc turns {amplitude} {
    global slopeCount
    set result {}
    for {set i 0} {$i <= $slopeCount} {incr i} {
        lappend result [expr {$i % 2 == 0 ? -$amplitude : $amplitude}]
    }
    return $result
}

proc bows {rising falling} {
    global slopeCount
    set result {}
    for {set i 0} {$i < $slopeCount} {incr i} {
        lappend result [expr {$i % 2 == 0 ? $rising : $falling}]
    }
    return $result
}

# The first two periods stand for the ramp from the preset. They are larger and bowed by 10 %,
# so they change every figure unless they are left out.
proc withStart {turns bows} {
    set turns [lreplace $turns 0 0 -0.6]
    set bows [lreplace $bows 0 3 0.1 0.1 0.1 0.1]
    return [list $turns $bows]
}

# 500 mV peak-to-peak, every slope bowed by 2 %
writeCase triangle_nominal.txt {*}[withStart [turns 0.25] [bows 0.02 0.02]]

# twice the amplitude, same bow
writeCase triangle_double.txt {*}[withStart [turns 0.5] [bows 0.02 0.02]]

# outputs swapped
writeCase triangle_inverted.txt {*}[withStart [turns 0.25] [bows 0.02 0.02]] -1

# the larger bow on the rising slopes, then on the falling ones
writeCase triangle_bow_rising.txt {*}[withStart [turns 0.25] [bows 0.02 0.01]]
writeCase triangle_bow_falling.txt {*}[withStart [turns 0.25] [bows 0.01 0.02]]

# one high turning point at 0.20 V, early and late, so two slopes span 450 mV
writeCase triangle_small_early.txt {*}[withStart [lreplace [turns 0.25] 5 5 0.2] [bows 0.02 0.02]]
writeCase triangle_small_late.txt {*}[withStart [lreplace [turns 0.25] 11 11 0.2] [bows 0.02 0.02]]

# Straight slopes, then slopes whose last 10 % of span is covered five times slower, so they
# leave the central line by 2 % of the span at 90.5 %. The other direction bends by 5 %.
writeCase triangle_straight.txt {*}[withStart [turns 0.25] [bows 0 0]]
set bends [bows 0.1 0.05]
writeCase triangle_bend_rising.txt {*}[withStart [turns 0.25] [bows 0 0]]
set bends [bows 0.05 0.1]
writeCase triangle_bend_falling.txt {*}[withStart [turns 0.25] [bows 0 0]]
set bends {}

# clock inverted from the eighth slope on, so the direction against it reverses
set flipIndex 7
writeCase triangle_mixed.txt {*}[withStart [turns 0.25] [bows 0.02 0.02]]
