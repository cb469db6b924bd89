# Core-level clock runs for command benches: bias, drawn core, triangle buffer and comparator

set tools [file dirname [file normalize [info script]]]
set root [file dirname $tools]
source [file join $tools clock.tcl]

namespace eval core_level {
    variable template [file join $::root benches core_clock.sp]
    variable kitLibrary sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    variable kitCells {sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__inv_1}

    # The first rising edges carry the start-up, so the period is taken from the edges after them.
    # The first edge comes within startUp of the run's start.
    variable startEdges 2
    variable settledPeriods 3
    variable startUp 1.2e-6

    # Every point sets all of these, so no value is left over from the point before it.
    variable parameters {trim_code vdd iref_ua}
}

proc core_level::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc core_level::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc core_level::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Kit cells that the deck needs and the netlist does not define already, copied from the kit
proc core_level::kit_cells {netlist path} {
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
    write_text $path [join $lines \n]
}

# The corner header moved to another temperature and supply. Process, R and C stay the corner's.
proc core_level::header {text temp vdd} {
    foreach {name value} [list temp $temp vdd $vdd] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number for the header's $name"
        }
    }
    set temps [regsub -all -line {^\.temp\s.*$} $text ".temp $temp" text]
    set supplies [regsub -all -line {^\.param\s+vdd\s*=.*$} $text ".param vdd=$vdd" text]
    if {$temps != 1 || $supplies != 1} {
        error "the corner header sets .temp $temps times and vdd $supplies times, expected once each"
    }
    return $text
}

# The core-level clock deck with the given header, the kit cells and signoff's netlist in place of
# its own includes, and a control section that runs each point in turn. A point is a name and a
# dict of trim_code, vdd and iref_ua.
proc core_level::deck {template header points stop kitCells} {
    variable parameters
    set lines [list]
    set title 1
    set control 0
    set fixtures 0
    foreach line [split $template \n] {
        if {$title} {
            lappend lines $line ".include $header" ".include $kitCells" \
                ".include [environment SIGNOFF_NETLIST]"
            set title 0
        } elseif {[regexp {^\.include\s+(include/\S+)} $line -> fixture]} {
            lappend lines ".include [file join $::root benches $fixture]"
            incr fixtures
        } elseif {[regexp {^\.include\s} $line]} {
            continue
        } elseif {[regexp {^\.control} $line]} {
            set control 1
            lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
            foreach {name settings} $points {
                foreach parameter $parameters {
                    if {![dict exists $settings $parameter]} {
                        error "point $name has no $parameter"
                    }
                    lappend lines "alterparam $parameter=[dict get $settings $parameter]"
                }
                lappend lines reset "save v(clk_raw)" "tran 0.5n $stop 0 2n" \
                    "wrdata $name.txt v(clk_raw)"
            }
            lappend lines .endc
        } elseif {[regexp {^\.endc} $line]} {
            set control 0
        } elseif {!$control} {
            lappend lines $line
        }
    }
    if {$fixtures != 1} {
        error "the clock deck includes $fixtures fixtures, expected the core-level one"
    }
    if {[lsearch -exact $lines .control] < 0} {
        error "the clock deck has no control section"
    }
    return [join $lines \n]
}

# Runs the points at one temperature in one ngspice process in the run folder and returns a dict
# point name -> CLK_RAW MHz. The run is long enough for the edges needed at the slowest frequency.
proc core_level::simulate {folder tag temp points slowest} {
    variable template
    variable startEdges
    variable settledPeriods
    variable startUp

    if {![file exists [file join $folder kit_cells.spice]]} {
        kit_cells [environment SIGNOFF_NETLIST] [file join $folder kit_cells.spice]
    }
    if {![file exists [file join $folder .spiceinit]]} {
        file copy [file join $::root scripts spiceinit] [file join $folder .spiceinit]
    }

    # The header takes the first point's supply, and every point sets its own with alterparam.
    set header [file join $folder header_$tag.spice]
    set first [lindex $points 1]
    if {![dict exists $first vdd]} {
        error "point [lindex $points 0] has no vdd"
    }
    write_text $header [core_level::header [read_text [environment SIGNOFF_HEADER]] $temp \
        [dict get $first vdd]]

    set stop [expr {$startUp + ($startEdges + $settledPeriods + 0.5) / ($slowest * 1e6)}]
    set deck [deck [read_text $template] $header $points [format %.3gu [expr {$stop * 1e6}]] \
        [file join $folder kit_cells.spice]]
    set path [file join $folder $tag.sp]
    write_text $path $deck
    foreach {name settings} $points {
        file delete [file join $folder $name.txt]
    }

    set log [file join $folder $tag.log]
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

    set result {}
    foreach {name settings} $points {
        dict set result $name [frequency [file join $folder $name.txt] v(clk_raw) \
            [dict get $settings vdd]]
    }
    return $result
}

# Settled frequency in MHz of a clock column in a wrdata file
proc core_level::frequency {path column vdd} {
    variable startEdges
    variable settledPeriods
    return [clock::settledFrequency $path $column $vdd $startEdges $settledPeriods]
}

# A point's name in a run folder and its line in a bench's output
proc core_level::point_name {temp vdd iref code} {
    string map {- m . p} "f_${temp}c_${vdd}v_${iref}ua_$code"
}

proc core_level::point_line {temp vdd iref frequency} {
    format "point %g C %.2f V %g uA: %.4f MHz" $temp $vdd $iref $frequency
}
