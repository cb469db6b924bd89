* SOKO sequencer alone: reference warning against CLK_RAW's rising edge
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/soko_seq.spice

* BIAS_OK falls this long after the eighth CLK_RAW source edge (the fourth released pulse). The
* latch's aperture does not depend on the period, so CLK_RAW runs at 10 MHz to keep the run short.
.param offset=0
.param period=100n
.csparam supply={vdd}
.param edge8={200n + 7*period}

vsupply vdd 0 {vdd}

* CLK_RAW, EN, ALIVE, BIAS_OK and POR_N through kit inverters, so every edge is a real one
vrawsrc rawsrc 0 pulse({vdd} 0 200n 100p 100p {period/2 - 100p} {period})
xrawinv rawsrc 0 0 vdd vdd clkraw sky130_fd_sc_hd__inv_2
venablesrc enablesrc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xenableinv enablesrc 0 0 vdd vdd enable sky130_fd_sc_hd__inv_1
valivesrc alivesrc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
xaliveinv alivesrc 0 0 vdd vdd alive sky130_fd_sc_hd__inv_1
vbiassrc biassrc 0 pwl(0 0 {edge8 + offset} 0 {edge8 + offset + 100p} {vdd})
xbiasinv biassrc 0 0 vdd vdd biasok sky130_fd_sc_hd__inv_1
vporsrc porsrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xporinv porsrc 0 0 vdd vdd porn sky130_fd_sc_hd__inv_1

xseq enable clkraw alive biasok porn run runn clkint readyint vdd 0 soko_seq

* output buffer and its load, as in the macro
xclkbuf clkint 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xclkload clk 0 0 vdd vdd clkload sky130_fd_sc_hd__inv_4
cclk clk 0 50f

.control
set num_threads=1
save v(clk) v(clkraw) v(biasok)
tran 10p 1.3u 0 1n
let half = supply/2
meas tran raw_rise when v(clkraw)=$&half rise=8
meas tran warning_fall when v(biasok)=$&half fall=1
let window_start = raw_rise - 20n
let window_end = raw_rise + 80n
meas tran clk_peak max v(clk) from=$&window_start to=$&window_end
meas tran clk_area integ v(clk) from=$&window_start to=$&window_end
let offset_ps = (warning_fall - raw_rise)*1e12
let high_ns = clk_area/supply*1e9
let peak_frac = clk_peak/supply
echo "offset_ps = $&offset_ps"
echo "high_ns = $&high_ns"
echo "peak_frac = $&peak_frac"
.endc
.end
