# Tests of the model bench's reading of the core passives (model/model_bench.tcl)

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root model model_bench.tcl]

proc passives {name} {
    global cases
    split [bench::passives [file join $cases $name]] \n
}

# found devices
test bench-passives "C0, R and R1 of soko_core in both node orders, nothing else" -body {
    passives model_passives.spice
} -result [list \
    "X1_c0 pcap 0 sky130_fd_pr__cap_mim_m3_1 l=27.2 w=27.2" \
    "X2_c0 pcap 0 sky130_fd_pr__cap_mim_m3_1 l=27.1 w=27.3" \
    "X3_r pswing 0 0 sky130_fd_pr__res_high_po_0p69 l=37" \
    "X4_r pswing 0 0 sky130_fd_pr__res_high_po_0p69 l=38" \
    "X5_r1 pstage1 0 0 sky130_fd_pr__res_high_po_0p69 l=50" \
    "X6_r1 pstage1 0 0 sky130_fd_pr__res_high_po_0p69 l=51"]

# failures
test bench-passives-no-r1 "a stage-1 resistor only outside soko_core fails" -body {
    passives model_passives_no_r1.spice
} -returnCodes error -result "no r1 device in soko_core of [file join $cases model_passives_no_r1.spice]"

test bench-passives-no-core "a netlist without soko_core fails" -body {
    passives model_passives_no_core.spice
} -returnCodes error -result "no soko_core subcircuit in [file join $cases model_passives_no_core.spice]"

test bench-passives-open "a soko_core without .ends fails" -body {
    passives model_passives_open.spice
} -returnCodes error -result "soko_core of [file join $cases model_passives_open.spice] has no .ends"

test bench-passives-garbled-nodes "a resistor without its body terminal fails" -body {
    passives model_passives_garbled_nodes.spice
} -returnCodes error -result "line 6 of [file join $cases model_passives_garbled_nodes.spice] is not a sky130_fd_pr__res_high_po_0p69 device: X5 D1 VDD sky130_fd_pr__res_high_po_0p69 l=50"

test bench-passives-garbled-setting "a setting that is not name=value fails" -body {
    passives model_passives_garbled_setting.spice
} -returnCodes error -result "line 3 of [file join $cases model_passives_garbled_setting.spice] is not a sky130_fd_pr__cap_mim_m3_1 device: X1 S1 S2 sky130_fd_pr__cap_mim_m3_1 l=27.2 w 27.2"

test bench-passives-garbled-instance "a kit resistor that is not a subcircuit instance fails" -body {
    passives model_passives_garbled_instance.spice
} -returnCodes error -result "line 4 of [file join $cases model_passives_garbled_instance.spice] is not a sky130_fd_pr__res_high_po_0p69 device: R3 E1 VDD VSS sky130_fd_pr__res_high_po_0p69 l=37"

test bench-passives-none "a netlist that is not there fails" -body {
    passives model_passives_none.spice
} -returnCodes error -result "cannot read [file join $cases model_passives_none.spice]"

cleanupTests
