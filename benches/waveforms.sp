* SOKO whole circuit: wake-up and settled waveforms for the datasheet at TRIM = 8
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
save v(en) v(clk) v(ready) v(trip) v(trin) v(xdut.clk_raw) v(xdut.run) vsupply#branch vref#branch
tran 1n 6u 0 1n
meas tran first_clk when v(clk)=0.9 rise=1
let first_clk_us = first_clk * 1e6
print first_clk_us
let itotal = i(vsupply) + i(vref)
set wr_singlescale
set wr_vecnames
wrdata waveforms.txt v(en) v(xdut.run) v(xdut.clk_raw) v(clk) v(ready) v(trip) v(trin) itotal
.endc
.end
