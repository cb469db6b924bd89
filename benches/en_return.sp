* SOKO whole circuit: EN low for en_low_ns (up to 1500) during a run, then high again
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/soko_bias.spice
.include ../spice/soko_core.spice
.include ../spice/soko_tri.spice
.include ../spice/soko_comp.spice
.include ../spice/soko_por.spice
.include ../build/soko_seq.spice
.include ../spice/soko.spice
.include include/fixture.sp

.param en_low={en_low_ns}
* EN falls once four CLK pulses are out at tt, where the first comes near 2.8 us
.param en_fall=5.5u
.param en_rise={5.5u + en_low * 1n}

vbench vbench 0 {vdd}
iset pref 0 10u

venable enin 0 pwl(0 0 200n 0 201n {vdd} {en_fall} {vdd} {en_fall + 1n} 0 {en_rise} 0 {en_rise + 1n} {vdd})

.control
set num_threads=1
save v(en) v(clk) v(xdut.run)
tran 1n 11.5u 0 1n
set wr_singlescale
set wr_vecnames
wrdata en_return.txt v(en) v(clk) v(xdut.run)
.endc
.end
