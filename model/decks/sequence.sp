* SOKO model parameters: bias and comparator timing, reference-loss warnings and trips
.include @HEADER@
.include @CELLS@
.include @NETLIST@

vdd vdd 0 {vdd}

* reference current from a PMOS mirror, with the pin's 2 pF
* The set current is lost abruptly at 1.6 us, returns at 6 us, and falls slowly from 9 us to
* 12 us, so the warning and ALIVE give both their delays and their trip currents. ALIVE takes
* about 1.1 us to fall at tt and longer at slow, hence the long gaps.
iset pref 0 pwl(0 10u 1.6u 10u 1.62u 0 6u 0 6.02u 10u 9u 10u 12u 0)
xrefdiode pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefout irefout pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vref irefout iref 0
cref iref 0 2p

* run through kit cells, rising at 20 ns, and a sleep from 7 to 8 us
vrunset runset 0 pwl(0 0 20n 0 21n {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd})
xrunbuf runset 0 0 vdd vdd run sky130_fd_sc_hd__buf_4
xrunbinv runset 0 0 vdd vdd run_n sky130_fd_sc_hd__inv_4

* swing nodes, E1 high first, turns with 2 ns edges at 1.0 and 1.3 us
ve1 e1 0 pwl(0 {vdd} 1u {vdd} 1.002u {vdd - @SWING@} 1.3u {vdd - @SWING@} 1.302u {vdd})
ve2 e2 0 pwl(0 {vdd - @SWING@} 1u {vdd - @SWING@} 1.002u {vdd} 1.3u {vdd} 1.302u {vdd - @SWING@})

* trim code 8 through 10 kohm ties
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vdd 10k

* bias and comparator, wired as in the macro
xbias vdd 0 iref run run_n trim0 trim1 trim2 trim3 0 bias_ok nbt nbf ncas soko_bias
xcomp vdd 0 e1 e2 nbf ncas iref run run_n clk_raw alive bias_ok soko_comp
cw_nbf nbf 0 20f
cw_ncas ncas 0 15f
cw_nbt nbt 0 10f
cw_clkraw clk_raw 0 10f
cw_alive alive 0 5f
cw_biasok bias_ok 0 5f

* next stages: the core's sink gates and the sequencer inputs
xcorenbt 0 nbt 0 0 sky130_fd_pr__nfet_01v8 w=84 l=2 nf=84 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ gates of both sinks
xcorenbf 0 nbf 0 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ gates of the IL tail
xcorencas 0 ncas 0 0 sky130_fd_pr__nfet_01v8 w=106 l=0.5 nf=3 ad=30.74 as=30.74 pd=212.58 ps=212.58 $ gates of the core cascodes
xclkload clk_raw 0 0 vdd vdd clkload sky130_fd_sc_hd__inv_1
xaliveload alive 0 0 vdd vdd aliveload sky130_fd_sc_hd__inv_1
xbiasokload bias_ok 0 0 vdd vdd biasokload sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(run) v(e1) v(e2) v(clk_raw) v(alive) v(bias_ok) vref#branch
tran 0.2n 15u 0 0.5n
let ediff = v(e1) - v(e2)
let iref = i(vref)
set wr_singlescale
set wr_vecnames
wrdata sequence.txt v(run) ediff v(clk_raw) v(alive) v(bias_ok) iref
.endc
.end
