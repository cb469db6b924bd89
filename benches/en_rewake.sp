* SOKO whole circuit: EN returns during a shutdown, 30 ns after CLK_RAW's rising edge return_edge
* after its fall, and the clock that stays is timed from the return. Edge 2 is the latest return
* that keeps the macro running, edge 3 the earliest that finds the stop taken.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/soko_bias.spice
.include ../spice/soko_core.spice
.include ../spice/soko_tri.spice
.include ../spice/soko_comp.spice
.include ../spice/soko_por.spice
.include ../build/soko_seq.spice
.include ../spice/soko.spice
.include include/fixture.sp

* EN rises at 0.3 us and falls at 7.00 us, with 2 ns source edges
.param en_rise=0.3u
.param en_fall=7.0u
.param en_edge=2n
* the return, after CLK_RAW's rising edge return_edge after the fall
.param return_edge=2
.param return_delay_ns=30

vbench vbench 0 {vdd}
iset pref 0 10u

* EN's source is the step pair in series with the return step, which a counter of CLK_RAW's
* rising edges after the fall sets off.
venable enin enreturn pwl(0 0 {en_rise} 0 {en_rise + en_edge} {vdd} {en_fall} {vdd}
+ {en_fall + en_edge} 0)
breturn enreturn 0 v = {vdd} * min(1, max(0, (v(since) - {return_delay_ns * 1e-3}) / {en_edge * 1e6}))

* CLK_RAW rising edges after the fall, 1 V an edge on RAWEDGES, from a buffered copy so that
* CLK_RAW's load stays as it was. The count passes half an edge at the edge's middle.
erawcopy rawcopy 0 xdut.clk_raw 0 1
crawcopy rawcopy rawslope 1p
vrawslope rawslope 0 0
brawedges 0 rawedges i = time > {en_fall} ? max(i(vrawslope), 0) / {vdd} : 0
crawedges rawedges 0 1p
rrawedges rawedges 0 1t

* time since the chosen edge's middle, 1 V per us on SINCE
bsince 0 since i = v(rawedges) > {return_edge - 0.5} ? 1u : 0
csince since 0 1p
rsince since 0 1t

.control
set num_threads=1
save v(en) v(clk) v(xdut.clk_raw) v(xdut.run) v(since)
* The run stops 9 us after the return: the wake-up row's 5 us and about six periods at slow.
stop when v(since) > 9.03
tran 1n 30u 0 1n
set wr_singlescale
set wr_vecnames
wrdata en_rewake.txt v(en) v(clk) v(xdut.clk_raw) v(xdut.run)
.endc
.end
