* Kit flop and reset latch taking and holding a reset at a low supply
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* One case: both cells store a one at full supply, the supply drops to LOW, the reset is pulsed
* there, and the supply returns. Q must read zero afterwards.
.subckt reset_case qflop qlatch low=0.6
vsupply supply 0 pwl(0 0 1u {vdd} 3u {vdd} 3.2u {low} 8u {low} 9u {vdd})
vreset reset_src 0 pwl(0 0 1u {vdd} 3u {vdd} 3.2u {low} 4u {low} 4.01u 0 6u 0 6.01u {low} 8u {low} 9u {vdd})
vclock clock_src 0 pwl(0 0 1.5u 0 1.501u {vdd} 1.6u {vdd} 1.601u 0)
vgate gate_src 0 pwl(0 0 1u {vdd} 1.5u {vdd} 1.501u 0 1.6u 0 1.601u {vdd} 3u {vdd} 3.2u {low} 8u {low} 9u {vdd})
rreset reset_src reset 1k
rclock clock_src clock 1k
rgate gate_src gate 1k
xflop clock supply reset 0 0 supply supply qflop sky130_fd_sc_hd__dfrtp_1
xlatch supply gate reset 0 0 supply supply qlatch sky130_fd_sc_hd__dlrtn_1
cflop qflop 0 5f
clatch qlatch 0 5f
.ends reset_case

x30 f30 l30 reset_case low=0.30
x40 f40 l40 reset_case low=0.40
x50 f50 l50 reset_case low=0.50
x60 f60 l60 reset_case low=0.60
x70 f70 l70 reset_case low=0.70
x80 f80 l80 reset_case low=0.80
x90 f90 l90 reset_case low=0.90
x100 f100 l100 reset_case low=1.00

.control
set num_threads=1
save f30 l30 f40 l40 f50 l50 f60 l60 f70 l70 f80 l80 f90 l90 f100 l100 x30.supply
tran 5n 10u 0 20n
foreach level 30 40 50 60 70 80 90 100
  meas tran before_f$level find v(f$level) at=3.9u
  meas tran before_l$level find v(l$level) at=3.9u
  meas tran after_f$level find v(f$level) at=9.9u
  meas tran after_l$level find v(l$level) at=9.9u
end
.endc
.end
