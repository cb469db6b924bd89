* SOKO whole circuit: clock frequency, wake-up, first period, pulses and active current at TRIM = 8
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

* EN rises at 200 ns
venable enin 0 pwl(0 0 200n 0 201n {vdd})

.control
set num_threads=1
save v(en) v(clk) vsupply#branch vref#branch
tran 1n 15u 0 1n
let itotal = i(vsupply) + i(vref)
set wr_singlescale
set wr_vecnames
wrdata top.txt v(en) v(clk) itotal
.endc
.end
