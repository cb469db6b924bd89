* SOKO whole circuit: supply ramp with EN already high
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/soko_bias.spice
.include ../spice/soko_core.spice
.include ../spice/soko_tri.spice
.include ../spice/soko_comp.spice
.include ../spice/soko_por.spice
.include ../build/soko_seq.spice
.include ../spice/soko.spice
.include include/fixture.sp

* supply ramps in 5 us
vbench vbench 0 pwl(0 0 5u {vdd})

* The system reference comes up in the last microsecond of the ramp. A resistor on the mirror
* diode gave only 4.1 uA (slow) to 7.4 uA (fast) at the full supply, since the diode needs 1.28 to
* 1.47 V.
iset pref 0 pwl(0 0 4u 0 5u 10u)

* EN tied high
venable enin vbench 0

.control
set num_threads=1
save v(vdd) v(clk) v(xdut.clk_raw) v(xdut.run)
tran 1n 14u 0 1n
set wr_singlescale
set wr_vecnames
wrdata power_up.txt v(vdd) v(clk) v(xdut.clk_raw) v(xdut.run)
.endc
.end
