* SOKO core-level fixture: bias, core, triangle buffer and comparator with their macro neighbours
* The bench drives node runset, which reaches RUN and RUN_N through kit cells.

* reference current from a PMOS mirror, with the pin's 2 pF
.param iref_ua=10
iset pref 0 {iref_ua*1u}
xrefdiode pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefout iref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cref iref 0 2p

* run and its complement
xrunbuf runset 0 0 vdd vdd run sky130_fd_sc_hd__buf_4
xrunbinv runset 0 0 vdd vdd run_n sky130_fd_sc_hd__inv_4

* trim code through 10 kohm ties
.param trim_code=8
.param trim0={trim_code - 2*floor(trim_code/2)}
.param trim1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim3={floor(trim_code/8) - 2*floor(trim_code/16)}
vtrim0 trimset0 0 {vdd*trim0}
vtrim1 trimset1 0 {vdd*trim1}
vtrim2 trimset2 0 {vdd*trim2}
vtrim3 trimset3 0 {vdd*trim3}
rtrim0 trimset0 trim0 10k
rtrim1 trimset1 trim1 10k
rtrim2 trimset2 trim2 10k
rtrim3 trimset3 trim3 10k

* blocks, wired as in the macro
* No clock is gated here, so the bias hold stays off with its CLK input tied low.
xbias vdd 0 iref run run_n trim0 trim1 trim2 trim3 0 bias_ok nbt nbf ncas soko_bias
xcore vdd 0 s1 s2 e1 e2 nbt nbf ncas run soko_core
xtri vdd 0 s1 s2 nbf trip trin soko_tri
xcomp vdd 0 e1 e2 nbf ncas iref run run_n clk_raw alive bias_ok soko_comp

* top-level wire loads of the macro
cw_nbf nbf 0 20f
cw_ncas ncas 0 15f
cw_nbt nbt 0 10f
cw_clkraw clk_raw 0 10f
cw_alive alive 0 5f
cw_biasok bias_ok 0 5f
cw_run run 0 25f
cw_runn run_n 0 25f
cw_trip trip 0 10f
cw_trin trin 0 10f

* next stages: sequencer inputs and the PWM comparator's pair
xclkload clk_raw 0 0 vdd vdd clkload sky130_fd_sc_hd__inv_1
xaliveload alive 0 0 vdd vdd aliveload sky130_fd_sc_hd__inv_1
xbiasokload bias_ok 0 0 vdd vdd biasokload sky130_fd_sc_hd__inv_1
vpwmtail pwmtail 0 0.4
xpwmp vdd trip pwmtail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwmn vdd trin pwmtail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ctrip trip 0 0.2p
ctrin trin 0 0.2p
