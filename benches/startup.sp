SOKO core start-up from the sleep preset and from the balanced state

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd VDD 0 {vdd}

* case a: asleep with the preset, RUN rises at 0.2 us
iref_a PDA 0 10u
xrefd_a PDA PDA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrefo_a IREFA PDA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cref_a IREFA 0 2p
vrun_a RUNINA 0 pwl(0 0 200n 0 201n {vdd})
vrunb_a RUNBINA 0 pwl(0 {vdd} 200n {vdd} 201n 0)
xbrun_a RUNINA 0 0 VDD VDD RUNA sky130_fd_sc_hd__buf_2
xbrunb_a RUNBINA 0 0 VDD VDD RUNBA sky130_fd_sc_hd__buf_2
rt0_a TRIM0A 0 10k
rt1_a TRIM1A 0 10k
rt2_a TRIM2A 0 10k
rt3_a TRIM3A VDD 10k
xbias_a VDD 0 IREFA RUNA RUNBA TRIM0A TRIM1A TRIM2A TRIM3A NBTA NBFA NCASA soko_bias
xcore_a VDD 0 S1A S2A E1A E2A NBTA NBFA NCASA RUNA RUNBA soko_core
xtri_a VDD 0 S1A S2A NBFA TRIPA TRINA soko_tri
xcomp_a VDD 0 E1A E2A NBFA NCASA RUNA RUNBA CLKRAWA ALIVEA soko_comp
xpwmp_a 0 TRIPA PWMSA 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwmn_a 0 TRINA PWMSA 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpwms_a PWMSA 0 0.4
ctrip_a TRIPA 0 0.2p
ctrin_a TRINA 0 0.2p
xclk_a CLKRAWA 0 0 VDD VDD CLKBA sky130_fd_sc_hd__inv_4
cclk_a CLKBA 0 50f
xalive_a ALIVEA 0 0 VDD VDD ALIVEBA sky130_fd_sc_hd__inv_1

* case b: running from the balanced operating point
* A 10 nA, 10 ns pulse into S1 stands in for noise. Its 0.1 fC is about the kT/C charge of C0.
iref_b PDB 0 10u
xrefd_b PDB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrefo_b IREFB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cref_b IREFB 0 2p
vrun_b RUNINB 0 {vdd}
vrunb_b RUNBINB 0 0
xbrun_b RUNINB 0 0 VDD VDD RUNB sky130_fd_sc_hd__buf_2
xbrunb_b RUNBINB 0 0 VDD VDD RUNBB sky130_fd_sc_hd__buf_2
rt0_b TRIM0B 0 10k
rt1_b TRIM1B 0 10k
rt2_b TRIM2B 0 10k
rt3_b TRIM3B VDD 10k
xbias_b VDD 0 IREFB RUNB RUNBB TRIM0B TRIM1B TRIM2B TRIM3B NBTB NBFB NCASB soko_bias
xcore_b VDD 0 S1B S2B E1B E2B NBTB NBFB NCASB RUNB RUNBB soko_core
xtri_b VDD 0 S1B S2B NBFB TRIPB TRINB soko_tri
xcomp_b VDD 0 E1B E2B NBFB NCASB RUNB RUNBB CLKRAWB ALIVEB soko_comp
xpwmp_b 0 TRIPB PWMSB 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwmn_b 0 TRINB PWMSB 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpwms_b PWMSB 0 0.4
ctrip_b TRIPB 0 0.2p
ctrin_b TRINB 0 0.2p
xclk_b CLKRAWB 0 0 VDD VDD CLKBB sky130_fd_sc_hd__inv_4
cclk_b CLKBB 0 50f
xalive_b ALIVEB 0 0 VDD VDD ALIVEBB sky130_fd_sc_hd__inv_1
ikick_b 0 S1B pulse(0 10n 10n 1n 1n 10n 1)

.control
set num_threads=1
save v(E1A) v(E2A) v(E1B) v(E2B) v(RUNA)
tran 1n 7u
wrdata startup_raw.txt v(E1A) v(E2A) v(E1B) v(E2B) v(RUNA)
.endc
.end
