* SOKO whole circuit: differential triangle into the PWM comparator load at TRIM = 8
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

* CLK_RAW rising edges, 1 V each on EDGES
* The run stops on the seventh rising edge, leaving five whole periods after the four edges that
* the measurement skips, or at 6 us at the slowest codes. The count rides on a buffered copy.
eclkcopy clkcopy 0 xdut.clk_raw 0 1
cclkcopy clkcopy clkslope 1p
vclkslope clkslope 0 0
bedges 0 edges i = max(i(vclkslope), 0) / {vdd}
cedges edges 0 1p
redges edges 0 1t

* The stop reads the count 5 ns late, so the last edge has reached its full swing
ecounted countin 0 edges 0 1
rcounted countin counted 5k
ccounted counted 0 1p

* The 1 ns step cap gives each slope over two hundred samples for the line fit.
.control
set num_threads=1
save v(trip) v(trin) v(xdut.clk_raw) v(counted)
stop when v(counted) > 6.9
tran 1n 6u 0 1n
set wr_singlescale
set wr_vecnames
wrdata triangle.txt v(trip) v(trin) v(xdut.clk_raw)
.endc
.end
