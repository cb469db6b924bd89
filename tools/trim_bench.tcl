#!/usr/bin/env tclsh
# Trim bench: code 8, the nearest code from the measured law, and its neighbours, as a production test
#   run by signoff as a command bench, from the project's root

set tools [file dirname [file normalize [info script]]]
set root [file dirname $tools]
source [file join $tools clock.tcl]
source [file join $tools trim_search.tcl]

namespace eval trim_bench {
    variable law [file join $::root tools trim_law_tt.txt]
    variable template [file join $::root benches core_clock.sp]
    variable kitLibrary sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    variable kitCells {sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__inv_1}

    # The first rising edges carry the start-up, so the period is taken from the edges after them.
    # The first edge comes within startUp of the run's start, and code 8 runs at no less than
    # untrimmedFloor MHz at 27 C and 1.8 V, 10 % below the slow process corner.
    variable startEdges 2
    variable settledPeriods 3
    variable startUp 1.2e-6
    variable untrimmedFloor 1.4
}

proc trim_bench::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc trim_bench::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Kit cells that the deck needs and the netlist does not define already, copied from the kit
proc trim_bench::kit_cells {netlist path} {
    variable kitLibrary
    variable kitCells
    set defined [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} [read_text $netlist]]
    set defined [lmap {match name} $defined {string tolower $name}]

    set library [split [read_text [file join [environment PDK_ROOT] $kitLibrary]] \n]
    set lines {}
    foreach cell $kitCells {
        if {$cell in $defined} {
            continue
        }
        set inside 0
        foreach line $library {
            if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} {
                set inside 1
            }
            if {$inside} {
                lappend lines $line
                if {[regexp -nocase {^\s*\.ends} $line]} {
                    break
                }
            }
        }
        if {!$inside} {
            error "the kit library has no $cell"
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The core-level clock deck with signoff's models and netlist in place of its own includes, and a
# control section that runs each code from RUN in turn
proc trim_bench::deck {template codes stop kitCells} {
    set lines [list]
    set title 1
    set control 0
    set fixtures 0
    foreach line [split $template \n] {
        if {$title} {
            lappend lines $line ".include [environment SIGNOFF_HEADER]" ".include $kitCells" \
                ".include [environment SIGNOFF_NETLIST]"
            set title 0
        } elseif {[regexp {^\.include\s+(include/\S+)} $line -> fixture]} {
            lappend lines ".include [file join $::root benches $fixture]"
            incr fixtures
        } elseif {[regexp {^\.include\s} $line]} {
            continue
        } elseif {[regexp {^\.control} $line]} {
            set control 1
            lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
                "foreach code $codes" \
                "  alterparam trim_code=\$code" \
                "  reset" \
                "  save v(clk_raw)" \
                "  tran 0.5n $stop 0 2n" \
                "  wrdata trim_{\$code}.txt v(clk_raw)" \
                end .endc
        } elseif {[regexp {^\.endc} $line]} {
            set control 0
        } elseif {!$control} {
            lappend lines $line
        }
    }
    if {$fixtures != 1} {
        error "the clock deck includes $fixtures fixtures, expected the core-level one"
    }
    if {[lsearch -regexp $lines {^foreach code}] < 0} {
        error "the clock deck has no control section"
    }
    return [join $lines \n]
}

# Runs the deck at the given codes in the run folder and returns a dict code -> CLK_RAW MHz. The
# run is long enough for the edges needed at the slowest frequency given.
proc trim_bench::simulate {folder codes tag slowest} {
    variable template
    variable startEdges
    variable settledPeriods
    variable startUp

    set stop [expr {$startUp + ($startEdges + $settledPeriods + 0.5) / ($slowest * 1e6)}]

    set deck [deck [read_text $template] [join $codes " "] [format %.3gu [expr {$stop * 1e6}]] \
        [file join $folder kit_cells.spice]]
    set path [file join $folder trim_$tag.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    foreach code $codes {
        file delete [file join $folder trim_$code.txt]
    }

    set log [file join $folder trim_$tag.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $path] > $log 2>@1}]
    cd $here
    if {$status} {
        error "ngspice failed on [file tail $path] (see $log)"
    }
    set errors [regexp -all -inline -line {^.*[Ee]rror.*$} [read_text $log]]
    if {[llength $errors]} {
        error "ngspice reported [lindex $errors 0] (see $log)"
    }

    set vdd [clock::supply {}]
    set result {}
    foreach code $codes {
        dict set result $code [frequency [file join $folder trim_$code.txt] v(clk_raw) $vdd]
    }
    return $result
}

# Settled frequency in MHz of a clock column in a wrdata file
proc trim_bench::frequency {path column vdd} {
    variable startEdges
    variable settledPeriods
    return [clock::settledFrequency $path $column $vdd $startEdges $settledPeriods]
}

proc trim_bench::main {} {
    variable law
    variable untrimmedFloor
    set folder [environment SIGNOFF_DIR]
    file copy -force [file join $::root scripts spiceinit] [file join $folder .spiceinit]
    kit_cells [environment SIGNOFF_NETLIST] [file join $folder kit_cells.spice]
    set table [trim_search::read_law $law]

    # untrimmed
    set measured [simulate $folder 8 untrimmed $untrimmedFloor]
    set f8 [dict get $measured 8]
    set predicted [trim_search::predict $table $f8]

    # predicted code and its neighbours
    # The law is trusted to 10 % for the run length only.
    set codes {}
    set slowest {}
    foreach code [trim_search::neighbours $predicted] {
        if {![dict exists $measured $code]} {
            lappend codes $code
            set expected [expr {0.9 * $f8 * [dict get $table $code]}]
            if {$slowest eq "" || $expected < $slowest} {
                set slowest $expected
            }
        }
    }
    if {[llength $codes]} {
        set measured [dict merge $measured [simulate $folder $codes trimmed $slowest]]
    }
    lassign [trim_search::keep $measured] code error

    foreach measuredCode [lsort -integer [dict keys $measured]] {
        puts [format "code %d: %.4f MHz" $measuredCode [dict get $measured $measuredCode]]
    }
    puts [format "f8_mhz = %.4f" $f8]
    puts "law_code = $predicted"
    puts [format "f_mhz = %.4f" [dict get $measured $code]]
    puts "code = $code"
    puts [format "error_pct = %.3f" $error]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim_bench::main} message]} {
        puts stderr "trim_bench: $message"
        exit 1
    }
}
