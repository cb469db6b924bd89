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

.control
set num_threads=1
set sqrnoise
save v(s1) v(s2) v(e1) v(e2)
tran 0.5n 3u 0 1n

* crossing slope of E1 - E2, and S1 and S2 halfway to the next crossing, while S2 ramps down
let ediff = v(e1) - v(e2)
meas tran rise_at when ediff=0 rise=4
meas tran next_rise when ediff=0 rise=5
meas tran fall_at when ediff=0 fall=1 td=$&rise_at
let before = rise_at - 1n
let after = rise_at + 1n
let mid = (rise_at + fall_at) / 2
meas tran ediff_before find ediff at=$&before
meas tran ediff_after find ediff at=$&after
meas tran s1_mid find v(s1) at=$&mid
meas tran s2_mid find v(s2) at=$&mid
let period_ns = (next_rise - rise_at) * 1e9
let crossing_slope_mv_ns = (ediff_after - ediff_before) / 2n * 1e-6
print period_ns crossing_slope_mv_ns
set slope = "$&crossing_slope_mv_ns"

* The transient's save list would leave the noise run empty.
delete all
alter vhold1 dc = $&s1_mid
alter vhold2 dc = $&s2_mid
alter rhold1 = 1m
alter rhold2 = 1m
noise v(e1,e2) vdd dec 20 100k 1g

* Each rising crossing moves by the input noise over the slope, and a period lies between two.
let input_noise_uv = sqrt(onoise_total) * 1e6
let edge_jitter_ps = input_noise_uv / $slope
let period_jitter_ps = sqrt(2) * edge_jitter_ps
print input_noise_uv edge_jitter_ps period_jitter_ps
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
