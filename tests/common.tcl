# Shared procs of the measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Figures that a post script prints, as a dict
proc postFigures {script arguments} {
    global root
    set output [exec tclsh [file join $root tools $script] {*}$arguments]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Figures of a post script for a case of tests/cases at a supply
proc figures {script file {vdd 1.8}} {
    global cases
    postFigures $script [list [file join $cases $file] $vdd]
}

# Exit status and error output of a post script that must fail
proc postError {script arguments} {
    global root
    if {[catch {exec tclsh [file join $root tools $script] {*}$arguments} message]} {
        return $message
    }
    return "no error, printed: $message"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
