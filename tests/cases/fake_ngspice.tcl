# Stand-in for ngspice -b DECK in the core-level bench tests (a test input, run through a
# wrapper named ngspice). FAKE_WAVES holds pattern and waveform pairs, and every wrdata file of
# the deck is a copy of the first waveform whose pattern matches its name, with the clock column
# renamed to v(clk_raw). FAKE_MODE: copy, fail (exit 1), error (an error line in the
# log), skip (no file for names that match FAKE_SKIP), garble (a text field in every file).

set deck [lindex $argv end]
set channel [open $deck]
set text [read $channel]
close $channel

set mode $env(FAKE_MODE)
if {$mode eq "fail"} {
    puts "fake ngspice: cannot converge"
    exit 1
}
if {$mode eq "error"} {
    puts "Error: no such vector v(clk_raw)"
    exit 0
}

proc wave {name} {
    global env mode
    foreach {pattern path} $env(FAKE_WAVES) {
        if {[string match $pattern $name]} {
            set channel [open $path]
            set wave [string map {v(xdut.clk_raw) v(clk_raw)} [read $channel]]
            close $channel
            if {$mode eq "garble"} {
                set lines [split $wave \n]
                set wave [join [lreplace $lines 40 40 "[lindex $lines 40]x"] \n]
            }
            return $wave
        }
    }
    error "fake ngspice: no waveform for $name"
}

foreach {match name} [regexp -all -inline -line {^wrdata (\S+) } $text] {
    if {$mode eq "skip" && [string match $env(FAKE_SKIP) $name]} {
        continue
    }
    set wave [wave $name]
    set channel [open $name w]
    puts -nonewline $channel $wave
    close $channel
    puts "fake ngspice: wrote $name"
}
