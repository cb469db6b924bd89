* SOKO whole circuit: CLK duty cycle at TRIM = 8, a short run that mismatch moves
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

* EN rises at 50 ns
venable enin 0 pwl(0 0 50n 0 51n {vdd})

* CLK rising edges, counted as 1 V each on EDGES
* The run stops on the third released rising edge, which leaves one whole period after the
* first one; the count rides on a buffered copy so CLK's load stays as it was.
eclkcopy clkcopy 0 clk 0 1
cclkcopy clkcopy clkslope 1p
vclkslope clkslope 0 0
bedges 0 edges i = max(i(vclkslope), 0) / {vdd}
cedges edges 0 1p
redges edges 0 1t

* The stop reads the count 5 ns late, so the last edge has reached its full swing
ecounted countin 0 edges 0 1
rcounted countin counted 5k
ccounted counted 0 1p

.control
set num_threads=1
save v(clk) v(counted)
stop when v(counted) > 2.9
tran 1n 6u 0 2n
set wr_singlescale
set wr_vecnames
wrdata duty.txt v(clk)
.endc
.end
