* SOKO whole circuit asleep: supply plus reference current with EN low, from a transient
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/soko_bias.spice
.include ../spice/soko_core.spice
.include ../spice/soko_tri.spice
.include ../spice/soko_comp.spice
.include ../spice/soko_por.spice
.include ../build/soko_seq.spice
.include ../spice/soko.spice
.include include/fixture.sp

vbench vbench 0 {vdd}
iset pref 0 10u

venable enin 0 0

.control
set num_threads=1
save vsupply#branch vref#branch
tran 20n 20u 0 100n
let itotal = i(vsupply) + i(vref)
meas tran isleep avg itotal from=10u to=20u
let isleep_na = isleep * 1e9
echo "isleep_na = $&isleep_na"
.endc
.end
