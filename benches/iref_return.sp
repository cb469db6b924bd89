* SOKO whole circuit: reference lost while running and back after 3 us, EN held high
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

* reference removed at loss_us and restored 3 us later, 20 ns edges
.param loss_us=6.5
iset pref 0 pwl(0 10u {loss_us*1u} 10u {loss_us*1u+20n} 0 {loss_us*1u+3u} 0 {loss_us*1u+3.02u} 10u)

* EN rises at 200 ns and stays high
venable enin 0 pwl(0 0 200n 0 201n {vdd})

.control
set num_threads=1
save i(vref) v(clk) v(ready) v(xdut.clk_raw) v(xdut.bias_ok) v(xdut.alive)
tran 1n 15u 0 1n
set wr_singlescale
set wr_vecnames
wrdata iref_return.txt i(vref) v(clk) v(ready) v(xdut.clk_raw) v(xdut.bias_ok) v(xdut.alive)
.endc
.end
