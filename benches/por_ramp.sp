* SOKO power-on reset on supply ramps of 10 us, 1 us and 1 ms, a stall at 0.9 V, and collapses
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/soko_por.spice

* supplies
* short: 10 us ramp, collapse in 1 us, 20 us at 0 V, second 10 us ramp
* quick: 1 us ramp
* long: 1 ms ramp
* stall: the 1 ms ramp stops at 0.9 V for 0.3 ms
* rearm: 10 us ramp, collapse, 20 us at 0 V, then a 1 ms ramp
* fall: 10 us ramp, fall to 0 V over 1 ms, 20 us at 0 V, second 10 us ramp
vshort short 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 0 61u 0 71u {vdd})
vquick quick 0 pwl(0 0 1u {vdd})
vlong long 0 pwl(0 0 1m {vdd})
vstall stall 0 pwl(0 0 {0.9m / vdd} 0.9 {0.9m / vdd + 0.3m} 0.9 1.3m {vdd})
vrearm rearm 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 0 61u 0 1.061m {vdd})
vfall fall 0 pwl(0 0 10u {vdd} 100u {vdd} 1.1m 0 1.12m 0 1.13m {vdd})

* one copy a supply, each loaded by about the sequencer's reset pins
xshort short 0 por_short soko_por
xquick quick 0 por_quick soko_por
xlong long 0 por_long soko_por
xstall stall 0 por_stall soko_por
xrearm rearm 0 por_rearm soko_por
xfall fall 0 por_fall soko_por
cshort por_short 0 20f $ estimate, reset pins and wire
cquick por_quick 0 20f $ estimate, reset pins and wire
clong por_long 0 20f $ estimate, reset pins and wire
cstall por_stall 0 20f $ estimate, reset pins and wire
crearm por_rearm 0 20f $ estimate, reset pins and wire
cfall por_fall 0 20f $ estimate, reset pins and wire

.control
set num_threads=1
save short quick long stall rearm fall por_short por_quick por_long por_stall por_rearm por_fall vshort#branch
tran 10n 1.35m 0 100n

* POR_N against half the supply of the moment
let above_short = v(por_short) - 0.5 * v(short)
let above_quick = v(por_quick) - 0.5 * v(quick)
let above_long = v(por_long) - 0.5 * v(long)
let above_stall = v(por_stall) - 0.5 * v(stall)
let above_rearm = v(por_rearm) - 0.5 * v(rearm)
let above_fall = v(por_fall) - 0.5 * v(fall)

* supply at each release
meas tran release_short when above_short=0 rise=1 from=0.5u
meas tran por_release_v find v(short) at=release_short
meas tran restart_short when v(short)=0.3 rise=2
meas tran again_short when above_short=0 rise=1 from=$&restart_short
meas tran por_rearm_release_v find v(short) at=again_short
meas tran release_quick when above_quick=0 rise=1 from=0.1u
meas tran por_release_quick_v find v(quick) at=release_quick
meas tran full_quick when v(quick)=1.5 rise=1
let por_delay_us = (release_quick - full_quick) * 1e6
meas tran release_long when above_long=0 rise=1 from=50u
meas tran por_release_long_v find v(long) at=release_long
meas tran release_stall when above_stall=0 rise=1 from=50u
meas tran por_release_stall_v find v(stall) at=release_stall
meas tran restart_rearm when v(rearm)=0.3 rise=2
meas tran again_rearm when above_rearm=0 rise=1 from=$&restart_rearm
meas tran por_rearm_long_v find v(rearm) at=again_rearm
meas tran restart_fall when v(fall)=0.3 rise=2
meas tran again_fall when above_fall=0 rise=1 from=$&restart_fall
meas tran por_fall_release_v find v(fall) at=again_fall

* POR_N through the stall at 0.9 V
meas tran stall_start when v(stall)=0.89 rise=1
let stall_end = stall_start + 0.3m
meas tran por_stall_max_v max v(por_stall) from=$&stall_start to=$&stall_end

* settled supply current of one copy, before the collapse
meas tran supply_short avg i(vshort) from=30u to=40u
let por_static_na = -supply_short * 1e9

* rising crossings above 0.3 V of supply, against one a ramp
let edges = 0
let index = 1
let points = length(time)
while index lt points
  let before = index - 1
  if v(short)[index] gt 0.3
    if above_short[before] lt 0
      if above_short[index] ge 0
        let edges = edges + 1
      end
    end
  end
  if v(quick)[index] gt 0.3
    if above_quick[before] lt 0
      if above_quick[index] ge 0
        let edges = edges + 1
      end
    end
  end
  if v(long)[index] gt 0.3
    if above_long[before] lt 0
      if above_long[index] ge 0
        let edges = edges + 1
      end
    end
  end
  if v(stall)[index] gt 0.3
    if above_stall[before] lt 0
      if above_stall[index] ge 0
        let edges = edges + 1
      end
    end
  end
  if v(rearm)[index] gt 0.3
    if above_rearm[before] lt 0
      if above_rearm[index] ge 0
        let edges = edges + 1
      end
    end
  end
  if v(fall)[index] gt 0.3
    if above_fall[before] lt 0
      if above_fall[index] ge 0
        let edges = edges + 1
      end
    end
  end
  let index = index + 1
end
let por_extra_edges = edges - 9

echo por_release_v = $&por_release_v
echo por_rearm_release_v = $&por_rearm_release_v
echo por_release_quick_v = $&por_release_quick_v
echo por_delay_us = $&por_delay_us
echo por_release_long_v = $&por_release_long_v
echo por_release_stall_v = $&por_release_stall_v
echo por_stall_max_v = $&por_stall_max_v
echo por_rearm_long_v = $&por_rearm_long_v
echo por_fall_release_v = $&por_fall_release_v
echo por_static_na = $&por_static_na
echo por_extra_edges = $&por_extra_edges
.endc
.end
