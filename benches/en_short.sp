* SOKO whole circuit: a short EN pulse, ending near or before the first CLK_RAW edge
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
iset pref 0 10u

* EN high from 200 ns for en_high_ns
.param en_high_ns=800
venable enin 0 pwl(0 0 200n 0 201n {vdd} {200n+en_high_ns*1n} {vdd} {201n+en_high_ns*1n} 0)

.control
set num_threads=1
save v(vbench) v(en) v(clk) v(xdut.run) v(xdut.clk_raw) vsupply#branch vref#branch
tran 1n 12u 0 1n
meas tran supply find v(vbench) at=100n
let half = supply / 2

* RUN falls after EN and stays low
meas tran enable_fall when v(en)=half fall=1
meas tran run_rise when v(xdut.run)=half rise=1
meas tran run_fall when v(xdut.run)=half fall=1
meas tran run_end find v(xdut.run) at=11.9u
let run_fall_us = (run_fall - enable_fall) * 1e6
let run_low = (run_fall gt enable_fall) * (run_end lt 0.1 * supply)

* CLK_RAW edges before EN falls, and released CLK edges
meas tran raw_max max v(xdut.clk_raw) from=0 to=enable_fall
meas tran clk_max max v(clk) from=0 to=12u
let raw_before_fall = raw_max gt half
let clk_released = clk_max gt half

* supply current back at its sleep value
let itotal = i(vsupply) + i(vref)
meas tran isleep avg itotal from=8u to=12u
let isleep_na = isleep * 1e9

echo "run_low = $&run_low"
echo "run_fall_us = $&run_fall_us"
echo "raw_before_fall = $&raw_before_fall"
echo "clk_released = $&clk_released"
echo "isleep_na = $&isleep_na"
.endc
.end
