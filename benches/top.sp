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

* Time since the first released edge, 1 V per us on SINCE
* The run stops 8.2 us after release, once the 8 us counting window has closed. The edge count
* (1 V a rising edge on EDGES) rides on a buffered copy, so CLK's load stays as it was.
eclkcopy clkcopy 0 clk 0 1
cclkcopy clkcopy clkslope 1p
vclkslope clkslope 0 0
bedges 0 edges i = max(i(vclkslope), 0) / {vdd}
cedges edges 0 1p
redges edges 0 1t
bsince 0 since i = v(edges) > 0.5 ? 1u : 0
csince since 0 1p
rsince since 0 1t

.control
set num_threads=1
save v(en) v(clk) v(since) vsupply#branch vref#branch
stop when v(since) > 8.2
tran 1n 15u 0 1n
let itotal = i(vsupply) + i(vref)
set wr_singlescale
set wr_vecnames
wrdata top.txt v(en) v(clk) itotal
.endc
.end
