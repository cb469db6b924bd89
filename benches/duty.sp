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

.control
set num_threads=1
save v(clk)
tran 1n 5u 0 2n
set wr_singlescale
set wr_vecnames
wrdata duty.txt v(clk)
.endc
.end
