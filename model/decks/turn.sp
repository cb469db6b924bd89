* SOKO core turn: bias, core, triangle buffer and comparator running, capacitor voltage only
.include @HEADER@
.include @CELLS@
.include @NETLIST@

vdd vdd 0 {vdd}

* reference current from a PMOS mirror, with the pin's 2 pF
iset pref 0 10u
xrefdiode pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefout iref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cref iref 0 2p

* run through kit cells, rising at 20 ns
vrunset runset 0 pwl(0 0 20n 0 21n {vdd})
xrunbuf runset 0 0 vdd vdd run sky130_fd_sc_hd__buf_4
xrunbinv runset 0 0 vdd vdd run_n sky130_fd_sc_hd__inv_4

* trim code 8 through 10 kohm ties
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vdd 10k

* blocks, wired as in the macro
xbias vdd 0 iref run run_n trim0 trim1 trim2 trim3 0 bias_ok nbt nbf ncas soko_bias
xcore vdd 0 s1 s2 e1 e2 nbt nbf ncas run soko_core
xtri vdd 0 s1 s2 nbf trip trin soko_tri
xcomp vdd 0 e1 e2 nbf ncas iref run run_n clk_raw alive bias_ok soko_comp
cw_nbf nbf 0 20f
cw_ncas ncas 0 15f
cw_nbt nbt 0 10f
cw_clkraw clk_raw 0 10f
cw_trip trip 0 10f
cw_trin trin 0 10f

* next stages
vpwmtail pwmtail 0 0.4
xpwmp vdd trip pwmtail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwmn vdd trin pwmtail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ctrip trip 0 0.2p
ctrin trin 0 0.2p
xclkload clk_raw 0 0 vdd vdd clkload sky130_fd_sc_hd__inv_1
xaliveload alive 0 0 vdd vdd aliveload sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(s1) v(s2)
tran 0.5n @STOP@ 0 0.5n
let x = v(s1) - v(s2)
set wr_singlescale
set wr_vecnames
wrdata turn.txt x
.endc
.end
