* SOKO model parameters: bias, core, triangle buffer and kit passives at rest
.include @HEADER@
.include @CELLS@
.include @NETLIST@

vdd vdd 0 {vdd}

* reference current from a PMOS mirror, with the pin's 2 pF
iset pref 0 10u
xrefdiode pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefout iref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cref iref 0 2p

* run through kit cells
vrunset runset 0 {vdd}
xrunbuf runset 0 0 vdd vdd run sky130_fd_sc_hd__buf_4
xrunbinv runset 0 0 vdd vdd run_n sky130_fd_sc_hd__inv_4

* trim code through 10 kohm ties, set by the control section
vtrim0 trimset0 0 0
vtrim1 trimset1 0 0
vtrim2 trimset2 0 0
vtrim3 trimset3 0 {vdd}
rtrim0 trimset0 trim0 10k
rtrim1 trimset1 trim1 10k
rtrim2 trimset2 trim2 10k
rtrim3 trimset3 trim3 10k

* blocks, wired as in the macro
xbias vdd 0 iref run run_n trim0 trim1 trim2 trim3 0 bias_ok nbt nbf ncas soko_bias
xcore vdd 0 s1 s2 e1 e2 nbt nbf ncas run soko_core
xtri vdd 0 s1 s2 nbf trip trin soko_tri
xcomp vdd 0 e1 e2 nbf ncas iref run run_n clk_raw alive bias_ok soko_comp
cw_nbf nbf 0 20f
cw_ncas ncas 0 15f
cw_nbt nbt 0 10f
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

* swing nodes held by the bench
* Both gates sit at the balanced level, so each timing device carries its own sink current, the
* stage-1 drains read R1*I and the swing resistors carry the tail between them. In the transient
* E1 rises to VDD and E2 falls well below the turn level, so M2 stays off and S2 ramps down on its
* sink alone.
ve1 e1 0 dc @EBALANCE@ pwl(0 @EBALANCE@ 20n @EBALANCE@ 21n @EHIGH@)
ve2 e2 0 dc @EBALANCE@ pwl(0 @EBALANCE@ 20n @EBALANCE@ 21n @ELOW@)

* m replicas
* Two copies of M1 with the body at the source run at about I/2 and 3I/2 from copies of the sink
* units, so their gate-source difference over the log of their current ratio is m.
vreplow vdd dlow 0
xreplow dlow vdd slow slow sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinklow slow nbt 0 0 sky130_fd_pr__nfet_01v8 w=21 l=2 nf=21 ad=6.09 as=6.09 pd=42.58 ps=42.58
vrephigh vdd dhigh 0
xrephigh dhigh vdd shigh shigh sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkhigh shigh nbt 0 0 sky130_fd_pr__nfet_01v8 w=63 l=2 nf=63 ad=18.27 as=18.27 pd=126.58 ps=126.58

* kit passives as the netlist gives them
vswing pswing 0 @EDROP@
vstage1 pstage1 0 @EDROP@
vcap pcap 0 dc 0 ac 1
@PASSIVES@

.control
set num_threads=1
@CODES@
ac lin 1 1meg 1meg
let c0 = -imag(i(vcap)) / (2 * pi * 1e6)
echo "c0 = $&c0"
save v(s1) v(s2)
tran 0.1n 300n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(s1) v(s2)
.endc
.end
