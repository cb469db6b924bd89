* SOKO core-level CLK_RAW frequency at a trim code and reference current
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/soko_bias.spice
.include ../spice/soko_core.spice
.include ../spice/soko_tri.spice
.include ../spice/soko_comp.spice
.include include/core_level.sp

vdd vdd 0 {vdd}

* RUN rises at 0.2 us
vrunset runset 0 pwl(0 0 200n 0 201n {vdd})

* The 5.2 us leave five CLK_RAW periods after start-up down to 1.4 MHz.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_raw)
tran 0.5n 5.2u 0 2n
wrdata core_clock.txt v(clk_raw)
.endc
.end
