* SOKO core-level noise at mid-ramp, for the period-jitter estimate
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/soko_bias.spice
.include ../spice/soko_core.spice
.include ../spice/soko_tri.spice
.include ../spice/soko_comp.spice
.include include/core_level.sp

vdd vdd 0 dc {vdd} ac 1

* RUN is high from the start, so the core starts from its balanced state.
vrunset runset 0 {vdd}

* mid-ramp hold of S1 and S2
* The resistors are open during the transient and close for the noise run. They are noiseless, so
* the hold adds no noise of its own.
vhold1 hold1 0 0
vhold2 hold2 0 0
rhold1 s1 hold1 1e12 noisy=0
rhold2 s2 hold2 1e12 noisy=0

* noise output: E1 - E2, standing in for the turn threshold, over the turn voltage, plus the
* ramping sink's current over its value
* Both gains are set after the transient, and either can be zeroed to see one part alone.
ethreshold share mid e1 e2 1
hsink mid 0 vhold2 1

.control
set num_threads=1
set sqrnoise
save v(s1) v(s2) v(e1) v(e2)
tran 0.5n 3u 0 1n

* period, S1 and S2 halfway through a ramp of S2 down, and the capacitor voltage at the next turn
let ediff = v(e1) - v(e2)
let sdiff = v(s1) - v(s2)
meas tran rise_at when ediff=0 rise=4
meas tran next_rise when ediff=0 rise=5
meas tran fall_at when ediff=0 fall=1 td=$&rise_at
let mid = (rise_at + fall_at) / 2
meas tran s1_mid find v(s1) at=$&mid
meas tran s2_mid find v(s2) at=$&mid
meas tran turn_v max sdiff from=$&mid to=$&next_rise
let period_ns = (next_rise - rise_at) * 1e9
let turn_mv = turn_v * 1e3
print period_ns turn_mv
set turn = "$&turn_v"

* held operating point
* The transient's save list would leave the noise runs empty.
delete all
alter vhold1 dc = $&s1_mid
alter vhold2 dc = $&s2_mid
alter rhold1 = 1m
alter rhold2 = 1m
op
let sink_ua = -i(vhold2) * 1e6
print sink_ua
let ediff_held = v(e1) - v(e2)
let sink_held = i(vhold2)
let threshold_gain = 1 / $turn
let sink_gain = -1 / i(vhold2)
set threshold_gain = "$&threshold_gain"
set sink_gain = "$&sink_gain"

* threshold alone, sink alone, then both, so the cross term of their common bias noise is known
alter ethreshold gain = $threshold_gain
alter hsink gain = 0
noise v(share) vdd dec 100 100k 1g
alter ethreshold gain = 0
alter hsink gain = $sink_gain
noise v(share) vdd dec 100 100k 1g
alter ethreshold gain = $threshold_gain
noise v(share) vdd dec 100 100k 1g

* spectra for the period error, weighted and integrated by tools/jitter.tcl
setplot noise5
let threshold = noise1.onoise_spectrum
let sink = noise3.onoise_spectrum
let both = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt threshold sink both

* the same shares for a slow 1 % rise of IREF, to set beside the measured IREF term of the frequency
let iref_up = 1.01 * @iset[dc]
set iref_up = "$&iref_up"
alter iset dc = $iref_up
op
let iref_term_pct = -100 * ((v(e1) - v(e2) - op1.ediff_held) / $turn - (i(vhold2) - op1.sink_held) / op1.sink_held)
print iref_term_pct
.endc
.end
