* SOKO whole circuit at TRIM = 8 for the model's frequency check, CLK_RAW settled period
.include @HEADER@
.include @CELLS@
.include @NETLIST@
.include @SEQUENCER@
.include @TOP@
.include @FIXTURE@

vbench vbench 0 {vdd}
iset pref 0 10u

* EN rises at 200 ns
venable enin 0 pwl(0 0 200n 0 201n {vdd})

.control
set num_threads=1
save v(xdut.clk_raw)
tran 1n @STOP@ 0 1n
let clk_raw = v(xdut.clk_raw)
set wr_singlescale
set wr_vecnames
wrdata whole.txt clk_raw
.endc
.end
