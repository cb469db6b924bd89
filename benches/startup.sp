* SOKO core start-up from the sleep preset and from the balanced state
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/soko_bias.spice
.include ../spice/soko_core.spice
.include ../spice/soko_tri.spice
.include ../spice/soko_comp.spice

vdd vdd 0 {vdd}
vpwmtail pwmtail 0 0.4

* state a: asleep with the preset, RUN rises at 0.2 us
iset_a prefa 0 10u
xrefdiode_a prefa prefa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefout_a irefa prefa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cref_a irefa 0 2p
vrunset_a runseta 0 pwl(0 0 200n 0 201n {vdd})
xrunbuf_a runseta 0 0 vdd vdd runa sky130_fd_sc_hd__buf_4
xrunbinv_a runseta 0 0 vdd vdd runba sky130_fd_sc_hd__inv_4
rtrim0_a trim0a 0 10k
rtrim1_a trim1a 0 10k
rtrim2_a trim2a 0 10k
rtrim3_a trim3a vdd 10k
xbias_a vdd 0 irefa runa runba trim0a trim1a trim2a trim3a 0 biasoka nbta nbfa ncasa soko_bias
xcore_a vdd 0 s1a s2a e1a e2a nbta nbfa ncasa runa soko_core
xtri_a vdd 0 s1a s2a nbfa tripa trina soko_tri
xcomp_a vdd 0 e1a e2a nbfa ncasa irefa runa runba clkrawa alivea biasoka soko_comp
xpwmp_a vdd tripa pwmtail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwmn_a vdd trina pwmtail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ctrip_a tripa 0 0.2p
ctrin_a trina 0 0.2p
xclkload_a clkrawa 0 0 vdd vdd clkloada sky130_fd_sc_hd__inv_1
xaliveload_a alivea 0 0 vdd vdd aliveloada sky130_fd_sc_hd__inv_1

* state b: running from the balanced operating point
* RUN is high from the start, so the operating point is the balanced state. A 10 nA pulse of
* 10 ns into S1 then stands in for noise, since its 0.1 fC is about the kT/C charge of C0.
iset_b prefb 0 10u
xrefdiode_b prefb prefb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefout_b irefb prefb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cref_b irefb 0 2p
vrunset_b runsetb 0 {vdd}
xrunbuf_b runsetb 0 0 vdd vdd runb sky130_fd_sc_hd__buf_4
xrunbinv_b runsetb 0 0 vdd vdd runbb sky130_fd_sc_hd__inv_4
rtrim0_b trim0b 0 10k
rtrim1_b trim1b 0 10k
rtrim2_b trim2b 0 10k
rtrim3_b trim3b vdd 10k
xbias_b vdd 0 irefb runb runbb trim0b trim1b trim2b trim3b 0 biasokb nbtb nbfb ncasb soko_bias
xcore_b vdd 0 s1b s2b e1b e2b nbtb nbfb ncasb runb soko_core
xtri_b vdd 0 s1b s2b nbfb tripb trinb soko_tri
xcomp_b vdd 0 e1b e2b nbfb ncasb irefb runb runbb clkrawb aliveb biasokb soko_comp
xpwmp_b vdd tripb pwmtail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwmn_b vdd trinb pwmtail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ctrip_b tripb 0 0.2p
ctrin_b trinb 0 0.2p
xclkload_b clkrawb 0 0 vdd vdd clkloadb sky130_fd_sc_hd__inv_1
xaliveload_b aliveb 0 0 vdd vdd aliveloadb sky130_fd_sc_hd__inv_1
ikick_b 0 s1b pwl(0 0 10n 0 11n 10n 20n 10n 21n 0)

.control
set num_threads=1
save v(e1a) v(e2a) v(e1b) v(e2b) v(runa)
tran 0.5n 4u 0 1n
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(e1a) v(e2a) v(e1b) v(e2b) v(runa)
.endc
.end
