* SOKO core-only frequency run at TRIM = 8, with the triangle buffer and comparator as loads
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/soko_bias.spice
.include ../spice/soko_core.spice
.include ../spice/soko_tri.spice
.include ../spice/soko_comp.spice

vdd VDD 0 {vdd}

* reference current from a PMOS mirror, with the pin's 2 pF
iset PREF 0 10u
xrefdiode PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefout IREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cref IREF 0 2p

* run through kit cells, rising at 0.2 us
vrunset RUNSET 0 pwl(0 0 200n 0 201n {vdd})
xrunbuf RUNSET 0 0 VDD VDD RUN sky130_fd_sc_hd__buf_4
xrunbinv RUNSET 0 0 VDD VDD RUNB sky130_fd_sc_hd__inv_4

* trim code 8
rtrim0 TRIM0 0 10k
rtrim1 TRIM1 0 10k
rtrim2 TRIM2 0 10k
rtrim3 TRIM3 VDD 10k

* blocks
* No clock is gated here, so the bias hold stays off with its CLK input tied low.
xbias VDD 0 IREF RUN RUNB TRIM0 TRIM1 TRIM2 TRIM3 0 BIASOK NBT NBF NCAS soko_bias
xcore VDD 0 S1 S2 E1 E2 NBT NBF NCAS RUN soko_core
xtri VDD 0 S1 S2 NBF TRIP TRIN soko_tri
xcomp VDD 0 E1 E2 NBF NCAS IREF RUN RUNB CLKRAW ALIVE BIASOK soko_comp

* next stages
vpwmtail PWMTAIL 0 0.4
xpwmp VDD TRIP PWMTAIL 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwmn VDD TRIN PWMTAIL 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ctrip TRIP 0 0.2p
ctrin TRIN 0 0.2p
xclkload CLKRAW 0 0 VDD VDD CLKLOAD sky130_fd_sc_hd__inv_1
xaliveload ALIVE 0 0 VDD VDD ALIVELOAD sky130_fd_sc_hd__inv_1

* m replicas
* Two copies of M1 with the body at the source run at about I/2 and 3I/2 from copies of the sink
* units, so their gate-source difference over ln(3) is m near the turn.
vreplow VDD DLOW 0
xreplow DLOW VDD SLOW SLOW sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinklow SLOW NBT 0 0 sky130_fd_pr__nfet_01v8 w=21 l=2 nf=21 ad=6.09 as=6.09 pd=42.58 ps=42.58
vrephigh VDD DHIGH 0
xrephigh DHIGH VDD SHIGH SHIGH sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkhigh SHIGH NBT 0 0 sky130_fd_pr__nfet_01v8 w=63 l=2 nf=63 ad=18.27 as=18.27 pd=126.58 ps=126.58

.control
set num_threads=1
save v(VDD) v(S1) v(S2) v(E1) v(E2) v(xcore.D1) v(xcore.D2) v(SLOW) v(SHIGH) vreplow#branch vrephigh#branch
save @m.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xcas1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcas2.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xcast.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 6u 0 1n
let vgs_low = v(VDD) - v(SLOW)
let vgs_high = v(VDD) - v(SHIGH)
let i_low = vreplow#branch
let i_high = vrephigh#branch
let i_m1 = @m.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let i_m2 = @m.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
* Each sink is 42 devices in series with one cascode, so the cascodes carry the sink currents.
let i_sink1 = @m.xcore.xcas1.msky130_fd_pr__nfet_01v8[id]
let i_sink2 = @m.xcore.xcas2.msky130_fd_pr__nfet_01v8[id]
let i_tail = @m.xcore.xcast.msky130_fd_pr__nfet_01v8[id]
let d1 = v(xcore.D1)
let d2 = v(xcore.D2)
set wr_singlescale
set wr_vecnames
wrdata core_run.txt v(S1) v(S2) v(E1) v(E2) d1 d2 vgs_low vgs_high i_low i_high i_m1 i_m2 i_sink1 i_sink2 i_tail
.endc
.end
