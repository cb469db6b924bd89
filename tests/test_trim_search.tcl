# Tests of the trim search (tools/trim_search.tcl)

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tools trim_search.tcl]

# Most cases aim at 2.00 MHz itself, so the selection is seen apart from the centring.
proc search {arguments {aim 2.0}} {
    postFigures trim_search.tcl [list -aim $aim {*}$arguments]
}

proc searchError {arguments} {
    postError trim_search.tcl [list -aim 2.0 {*}$arguments]
}

proc lawCase {name} {
    global cases
    file join $cases trim_law_$name.txt
}

# The neighbours line is a list, so it is read apart from the figures.
proc neighbours {law f8} {
    global root
    set output [exec tclsh [file join $root tools trim_search.tcl] -aim 2.0 predict $law $f8]
    regexp -line {^measure = (.*)$} $output -> codes
    return $codes
}

# nearest code from the law

test predict-middle "f(8) on target keeps code 8" -body {
    dict get [search [list predict [lawCase geometric] 2.0]] code
} -result 8

test predict-up "1.6 MHz at code 8 needs +25 %: 1.04^6 reads 2.024, nearer than 1.04^5 at 1.947" -body {
    list [dict get [search [list predict [lawCase geometric] 1.6]] code] \
        [neighbours [lawCase geometric] 1.6]
} -result {14 {13 14 15}}

test predict-down "2.5 MHz at code 8 needs -20 %: 1.04^-6 reads 1.976, nearer than 1.04^-5 at 2.055" -body {
    dict get [search [list predict [lawCase geometric] 2.5]] code
} -result 2

test predict-order "a law listed from code 15 down gives the same codes" -body {
    list [dict get [search [list predict [lawCase reversed] 1.6]] code] \
        [dict get [search [list predict [lawCase reversed] 2.5]] code]
} -result {14 2}

test predict-exact "a linear law of 5 % a code reaches 2.00 MHz exactly at code 13 from 1.6 MHz" -body {
    dict get [search [list predict [lawCase linear] 1.6]] code
} -result 13

test predict-tie "2.00 MHz midway between two codes keeps the lower one, though rounding puts the upper one nearer" -body {
    list [dict get [search [list predict [lawCase linear] 3.2]] code] \
        [dict get [search [list predict [lawCase linear] 1.6326530612]] code]
} -result {0 12}

test predict-top "a part too slow for the law takes code 15, measured with 14 only" -body {
    list [dict get [search [list predict [lawCase geometric] 1.2]] code] \
        [neighbours [lawCase geometric] 1.2]
} -result {15 {14 15}}

test predict-bottom "a part too fast for the law takes code 0, measured with 1 only" -body {
    list [dict get [search [list predict [lawCase geometric] 3.5]] code] \
        [neighbours [lawCase geometric] 3.5]
} -result {0 {0 1}}

test predict-product-law "the product law takes the tt core at 1.938 MHz to code 9" -body {
    dict get [search [list predict [file join $root tools trim_law_tt.txt] 1.938]] code
} -result 9

# nearest of the measured codes

test keep-nearest "2.01 MHz at code 13 is kept, 0.5 % off" -body {
    set result [search {keep 12=1.95 13=2.01 14=2.07}]
    list [dict get $result code] [near [dict get $result error_pct] 0.5 0.0005]
} -result {13 1}

test keep-order "the same codes given the other way round" -body {
    set result [search {keep 14=2.07 13=2.01 12=1.95}]
    list [dict get $result code] [near [dict get $result error_pct] 0.5 0.0005]
} -result {13 1}

test keep-below "1.99 MHz below the target reads +0.5 %, nearer than 2.03 MHz" -body {
    set first [search {keep 3=1.99 4=2.03}]
    set second [search {keep 4=2.03 3=1.99}]
    list [dict get $first code] [near [dict get $first error_pct] 0.5 0.0005] \
        [dict get $second code] [near [dict get $second error_pct] 0.5 0.0005]
} -result {3 1 3 1}

test keep-above "2.02 MHz is nearer than 1.97 MHz in both orders" -body {
    list [dict get [search {keep 3=1.97 4=2.02}] code] [dict get [search {keep 4=2.02 3=1.97}] code]
} -result {4 4}

test keep-tie "1.95 and 2.05 MHz tie, and the lower code is kept in both orders" -body {
    list [dict get [search {keep 7=1.95 9=2.05}] code] [dict get [search {keep 9=2.05 7=1.95}] code]
} -result {7 7}

test keep-ends "codes 0 and 15 are measured codes like any other" -body {
    list [dict get [search {keep 0=2.04 1=2.11}] code] [dict get [search {keep 15=1.98 14=1.91}] code]
} -result {0 15}

test keep-single "one measured code is kept with its error" -body {
    set result [search {keep 8=1.5}]
    list [dict get $result code] [near [dict get $result error_pct] 25.0 0.0005]
} -result {8 1}

# aim above the target

test keep-aim "aimed at 2.1 MHz, 2.09 MHz is kept before 2.12 MHz and reads 4.5 % from 2.00 MHz" -body {
    set first [search {keep 3=2.09 4=2.12} 2.1]
    set second [search {keep 4=2.12 3=2.09} 2.1]
    list [dict get $first code] [near [dict get $first error_pct] 4.5 0.0005] \
        [dict get $second code] [near [dict get $second error_pct] 4.5 0.0005]
} -result {3 1 3 1}

test keep-aim-below "aimed at 2.1 MHz, 2.11 MHz is kept before 2.0 MHz on target" -body {
    list [dict get [search {keep 3=2.0 4=2.11} 2.1] code] [dict get [search {keep 4=2.11 3=2.0} 2.1] code]
} -result {4 4}

test predict-aim "aimed 5 % high, the linear law takes 1.6 MHz from code 13 to code 14" -body {
    list [dict get [search [list predict [lawCase linear] 1.6]] code] \
        [dict get [search [list predict [lawCase linear] 1.6] 2.1] code]
} -result {13 14}

test default-aim "without -aim, the centred aim keeps 2.026 MHz before 1.999 MHz" -body {
    set result [postFigures trim_search.tcl {keep 3=1.999 4=2.026}]
    list [dict get $result code] [near [dict get $result error_pct] 1.3 0.0005] \
        [expr {$trim_search::centring > 1.0065 && $trim_search::centring < 1.0125}]
} -result {4 1 1}

test aim-garbled "a garbled aim fails" -body {
    postError trim_search.tcl {-aim 2.O keep 3=2.0}
} -result "trim_search: aim '2.O' is not a positive frequency in MHz"

test aim-missing "-aim without a value fails" -body {
    postError trim_search.tcl {-aim}
} -result "trim_search: usage: trim_search.tcl ?-aim MHZ? predict LAWFILE F8_MHZ | ?-aim MHZ? keep CODE=F_MHZ ..."

# missing and garbled input

test law-missing-file "a missing law file fails" -body {
    searchError [list predict [file join [temporaryDirectory] no_law.txt] 1.9]
} -match glob -result "trim_search: cannot read the trim law *no_law.txt"

test law-missing-code "a law without code 11 fails" -body {
    searchError [list predict [lawCase missing] 1.9]
} -match glob -result "trim_search: trim law *trim_law_missing.txt has no code 11"

test law-twice "a code given twice fails" -body {
    searchError [list predict [lawCase twice] 1.9]
} -match glob -result "trim_search: trim law *trim_law_twice.txt line 8: code 5 given twice"

test law-garbled "a garbled ratio fails" -body {
    searchError [list predict [lawCase garbled] 1.9]
} -match glob -result "trim_search: trim law *trim_law_garbled.txt line 14: '1.16x' is not a positive ratio"

test law-unnormalised "a law that is not 1 at code 8 fails" -body {
    searchError [list predict [lawCase unnormalised] 1.9]
} -match glob -result "trim_search: trim law *trim_law_unnormalised.txt gives 1.020000 at code 8, not 1"

test law-falling "a law that falls between two codes fails" -body {
    searchError [list predict [lawCase falling] 1.9]
} -match glob -result "trim_search: trim law *trim_law_falling.txt does not rise from code 9 to code 10"

test law-beyond "a code past 15 fails" -body {
    searchError [list predict [lawCase beyond] 1.9]
} -match glob -result "trim_search: trim law *trim_law_beyond.txt line 18: '16' is not a code from 0 to 15"

test law-fields "a line with three fields fails" -body {
    searchError [list predict [lawCase fields] 1.9]
} -match glob -result "trim_search: trim law *trim_law_fields.txt line 5: expected a code and a ratio, got '3 0.84 0.85'"

test predict-garbled "a garbled f(8) fails" -body {
    searchError [list predict [lawCase geometric] 1.9e]
} -result "trim_search: measured f(8) '1.9e' is not a positive frequency in MHz"

test predict-zero "a zero f(8) fails" -body {
    searchError [list predict [lawCase geometric] 0]
} -result "trim_search: measured f(8) '0' is not a positive frequency in MHz"

test predict-missing "a missing f(8) fails" -body {
    searchError [list predict [lawCase geometric]]
} -result "trim_search: usage: trim_search.tcl ?-aim MHZ? predict LAWFILE F8_MHZ | ?-aim MHZ? keep CODE=F_MHZ ..."

test keep-none "no measured code fails" -body {
    searchError keep
} -result "trim_search: no measured code"

test keep-garbled "a garbled frequency fails" -body {
    searchError {keep 12=1.95 13=2.0x1}
} -result "trim_search: measured f(13) '2.0x1' is not a positive frequency in MHz"

test keep-empty "a code without its frequency fails" -body {
    searchError {keep 12=1.95 13=}
} -result "trim_search: measured f(13) '' is not a positive frequency in MHz"

test keep-negative "a negative frequency fails" -body {
    searchError {keep 12=-2.0}
} -result "trim_search: measured f(12) '-2.0' is not a positive frequency in MHz"

test keep-form "a word without = fails" -body {
    searchError {keep 12}
} -result "trim_search: '12' is not CODE=F_MHZ"

test keep-range "codes -1 and 16 fail" -body {
    list [searchError {keep -1=2.0}] [searchError {keep 16=2.0}]
} -result {{trim_search: '-1' is not a code from 0 to 15} {trim_search: '16' is not a code from 0 to 15}}

test keep-twice "a code measured twice fails" -body {
    searchError {keep 13=2.0 13=2.1}
} -result "trim_search: code 13 measured twice"

# the product law against the recorded trim law run

test product-law-record "the product law is the tt column of the recorded trim law over its code 8" -body {
    set channel [open [file join $root doc trim_law.txt]]
    set text [read $channel]
    close $channel
    set recorded {}
    foreach line [split $text \n] {
        if {[regexp {^(\d+)\s+([\d.]+)\s+(\S+)\s+[\d.]+\s+\S+\s+[\d.]+\s+\S+\s+[\d.]+\s+\S+\s+[\d.]+\s+\S+\s*$} \
                $line -> code tt]} {
            dict set recorded $code $tt
        }
    }
    set law [trim_search::read_law [file join $root tools trim_law_tt.txt]]
    set misses {}
    foreach code [dict keys $law] {
        set ratio [expr {[dict get $recorded $code] / [dict get $recorded 8]}]
        # The law's ratio is rounded to 4 decimals and the recorded frequencies to 0.1 kHz, so
        # the two can differ by 1e-4 near 2 MHz.
        if {abs($ratio - [dict get $law $code]) > 0.00011} {
            lappend misses $code
        }
    }
    list [dict size $recorded] $misses
} -result {16 {}}

cleanupTests
