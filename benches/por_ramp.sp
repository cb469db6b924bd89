* SOKO power-on reset on supply ramps of 10 us, 1 us and 1 ms, with a collapse and a second ramp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/soko_por.spice

* supplies
vslow slow 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 0 61u 0 71u {vdd})
vfast fast 0 pwl(0 0 1u {vdd})
vlong long 0 pwl(0 0 1m {vdd})

* two copies, each loaded by about the sequencer's reset pins
xslow slow 0 por_slow soko_por
xfast fast 0 por_fast soko_por
xlong long 0 por_long soko_por
cslow por_slow 0 20f $ estimate, reset pins and wire
cfast por_fast 0 20f $ estimate, reset pins and wire
clong por_long 0 20f $ estimate, reset pins and wire

.control
set num_threads=1
save slow fast long por_slow por_fast por_long vslow#branch
tran 10n 1.05m 0 100n
meas tran supply find v(fast) at=79u
let half = supply / 2

* 10 us ramp
meas tran release_slow when v(por_slow)=half rise=1
meas tran por_release_v find v(slow) at=release_slow

* 1 us ramp
meas tran release_fast when v(por_fast)=half rise=1
meas tran por_release_fast_v find v(fast) at=release_fast
meas tran cross_fast when v(fast)=1.5 rise=1
let por_delay_us = (release_fast - cross_fast) * 1e6

* 1 ms ramp, where the sensing node is held only by its coupling capacitor
meas tran release_long when v(por_long)=half rise=1
meas tran long_at_1v when v(long)=1.0 rise=1
meas tran por_long_at_1v find v(por_long) at=long_at_1v
meas tran por_release_long_v find v(long) at=release_long
meas tran long_low min v(por_long) from=1.001m to=1.05m
let por_long_held = long_low gt (0.9 * supply)

* settled supply current, before the collapse
meas tran supply_slow avg i(vslow) from=30u to=40u
let por_static_na = -supply_slow * 1e9

* second ramp after 20 us at 0 V
meas tran rearm_high max v(por_slow) from=61u to=64u
meas tran release_again when v(por_slow)=half rise=2
meas tran por_rearm_release_v find v(slow) at=release_again

echo por_release_v = $&por_release_v
echo por_release_fast_v = $&por_release_fast_v
echo por_delay_us = $&por_delay_us
echo por_static_na = $&por_static_na
echo por_rearm_high_v = $&rearm_high
echo por_rearm_release_v = $&por_rearm_release_v
echo por_release_long_v = $&por_release_long_v
echo por_long_held = $&por_long_held
echo por_long_at_1v = $&por_long_at_1v
.endc
.end
