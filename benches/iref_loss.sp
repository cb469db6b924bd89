* SOKO whole circuit: reference lost while running, then EN low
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

* reference removed at 5 us
iset pref 0 pwl(0 10u 5u 10u 5.02u 0)

* EN rises at 200 ns and falls at 7 us
venable enin 0 pwl(0 0 200n 0 201n {vdd} 7u {vdd} 7.001u 0)

.control
set num_threads=1
save v(en) v(clk) v(ready) v(xdut.run)
tran 1n 10u 0 1n
set wr_singlescale
set wr_vecnames
wrdata iref_loss.txt v(en) v(clk) v(ready) v(xdut.run)
.endc
.end
