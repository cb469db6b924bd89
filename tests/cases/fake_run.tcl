# A core-level run folder for the bench tests, with fake_ngspice.tcl in place of ngspice

proc fakeRun {mode waves {skip {}}} {
    global env cases
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base soko_fake_run_[pid]]
    set ::fakeFolder $folder
    file delete -force $folder
    file mkdir [file join $folder bin] [file join $folder run]
    set wrapper [file join $folder bin ngspice]
    set channel [open $wrapper w]
    puts $channel "#!/bin/sh\nexec tclsh [file join $cases fake_ngspice.tcl] \"\$@\""
    close $channel
    file attributes $wrapper -permissions 0755
    set channel [open [file join $folder run kit_cells.spice] w]
    close $channel

    set ::savedEnv {}
    foreach name {PATH SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST FAKE_MODE FAKE_SKIP FAKE_WAVES} {
        if {[info exists env($name)]} {
            lappend ::savedEnv $name $env($name)
        } else {
            lappend ::savedEnv $name {}
        }
    }
    set env(PATH) [file join $folder bin]:$env(PATH)
    set env(SIGNOFF_DIR) [file join $folder run]
    set env(SIGNOFF_HEADER) [file join $cases core_level_header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder run kit_cells.spice]
    set env(FAKE_MODE) $mode
    set env(FAKE_SKIP) $skip
    set env(FAKE_WAVES) [lmap {pattern name} $waves {list $pattern [file join $cases $name]}]
    set env(FAKE_WAVES) [concat {*}$env(FAKE_WAVES)]
    return [file join $folder run]
}

proc restoreRun {} {
    global env
    file delete -force $::fakeFolder
    foreach {name value} $::savedEnv {
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
}

# What a bench script prints, or its error output if it fails
proc benchOutput {script} {
    global root
    if {[catch {exec tclsh [file join $root tools $script] 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        return "failed: $output"
    }
    return $output
}
