#!/usr/bin/env tclsh
# Model and corner header for runs outside signoff (design runs and make targets)
#   tclsh scripts/corner_header.tcl CORNER ?MISMATCH?
# CORNER is tt, slow or fast, as in signoff/soko.limits.toml; MISMATCH 1 switches device mismatch on.

set corners {
    tt   {fet tt res nom cap nom rescap res_typical__cap_typical vdd 1.8  temp 27}
    slow {fet ss res high cap high rescap res_high__cap_high vdd 1.62 temp -40}
    fast {fet ff res low cap low rescap res_low__cap_low vdd 1.98 temp 125}
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/corner_header.tcl tt|slow|fast ?mismatch?"
    exit 2
}
set name [lindex $argv 0]
set mismatch [expr {[llength $argv] == 2 ? [lindex $argv 1] : 0}]
if {![dict exists $corners $name]} {
    puts stderr "corner_header: unknown corner '$name'"
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "corner_header: PDK_ROOT is not set"
    exit 2
}
set corner [dict get $corners $name]
set combined $env(PDK_ROOT)/sky130A/libs.tech/combined
set fet [dict get $corner fet]

puts "* corner $name"
puts ".param MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0"
puts ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"
foreach file [list \
        continuous/parameters_fet_$fet.spice \
        continuous/parameters_res_[dict get $corner res].spice \
        continuous/parameters_cap_[dict get $corner cap].spice \
        continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice \
        continuous/models_diodes.spice continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$fet.spice corners/$fet/specialized_cells.spice \
        rescap/[dict get $corner rescap].spice rescap/[dict get $corner rescap]__lin.spice] {
    if {![file readable $combined/$file]} {
        puts stderr "corner_header: missing model file $combined/$file"
        exit 1
    }
    puts ".include $combined/$file"
}
puts ".option reltol=1e-4 chgtol=1e-16 method=gear"
puts ".temp [dict get $corner temp]"
puts ".param vdd=[dict get $corner vdd]"
