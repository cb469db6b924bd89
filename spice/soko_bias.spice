* SOKO bias: PTAT cell from IREF, cascoded mirror bank, temperature bleed and the NBT trim

.subckt soko_bias VDD VSS IREF RUN RUNB TRIM0 TRIM1 TRIM2 TRIM3 CLK BIAS_OK NBT NBF NCAS

* reference input and sleep cut-off
xswref IREF RUN NREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 5 mV at 10 uA
xmref NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ near weak inversion at 10 uA
xoffref NREF RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only

* PTAT cell
xmptat PG NREF SPTAT VSS sky130_fd_pr__nfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ four times the reference width at half its current
xrptat SPTAT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=31.5 $ sets I_P to 5 uA at tt, same width as the core loads

* PMOS mirror
* Every mirror device has a short cascode on the same gate. The short device's threshold is 0.2 to
* 0.4 V lower (reverse short-channel effect), so the mirror keeps 0.2 V or more of VSD at 1.62 V
* and -40 C when slow and every output sees the diode's VSD whatever the supply. A stacked cascode
* would need about 2.0 V there.
xmpd PA PG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short enough for 1.62 V, long enough to match
xmpdc PG PG PA VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ minimum length for the lowest VSG, weak inversion at 5 uA
xoffpg PG RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up only

* mirror gate hold
* A released CLK pulse must end on the core's own turn, but the bias collapses 70 to 140 ns after
* an abrupt loss of IREF. When BIAS_OK falls during a CLK pulse, the switch opens and the mirror
* and cascode gates keep their voltage on their own capacitance, so every sink keeps its current.
* The filter resistor slows the gates by a few hundred ns, so they have hardly moved when the warning
* opens the switch some 40 ns after the loss. The switch closes again in the low phase once the
* gate has stopped the clock, and the bias then decays, so ALIVE still ends the run if IREF stays
* away.
xholdgate BIAS_OK CLK VSS VSS VDD VDD HOLD sky130_fd_sc_hd__nor2b_1
xholdinv HOLD VSS VSS VDD VDD HOLDB sky130_fd_sc_hd__inv_1
xholdfilter PG PGF VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ about 500 kohm
xholdn PGF HOLDB PGM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum channel charge, carries no DC current
xholdp PGF HOLD PGM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts near VDD - VSG at slow
xmpf AF PGM VDD VDD sky130_fd_pr__pfet_01v8 w=19.9 l=0.5 ad=5.77 as=5.77 pd=40.38 ps=40.38 $ IL 0.5 % short of I_P, so f(8) sits midway between the slow and fast corners
xmpfc NBF PGM AF VDD sky130_fd_pr__pfet_01v8 w=19.9 l=0.15 ad=5.77 as=5.77 pd=40.38 ps=40.38 $ cascode density of the diode's
xmpc AC PGM VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 uA into the NCAS diode
xmpcc NCAS PGM AC VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode density of the diode's
xmpt AT PGM VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ I_T = 10 uA into the NBT diode, two fingers of the mirror diode's width
xmptc NBT PGM AT VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode density of the diode's
xmpr AR PGM VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA into the steering reference
xmprc NTR PGM AR VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode density of the diode's

* NBF diode
xcasf NBF NCAS XF VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two cascode units
xsinkf XF NBF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two NBF units at 2.5 uA each

* cascode gate
xcasn NCAS NCAS XN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one cascode unit at 2.5 uA
xrcasn XN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=77 $ about 0.2 V at 2.5 uA

* trim complements
xinv0 TRIM0 VSS VSS VDD VDD TRIMB0 sky130_fd_sc_hd__inv_1
xinv1 TRIM1 VSS VSS VDD VDD TRIMB1 sky130_fd_sc_hd__inv_1
xinv2 TRIM2 VSS VSS VDD VDD TRIMB2 sky130_fd_sc_hd__inv_1
xinv3 TRIM3 VSS VSS VDD VDD TRIMB3 sky130_fd_sc_hd__inv_1

* steering reference
xcasr NTR NCAS XR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ NCAS unit density at 5 uA
xdtr XR NTR VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=24 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24 units, one steering unit is I_T/48

* NBT diode, 39 fixed units, binary legs and binary steering legs
* While its bit is low, a diode leg adds a unit weight to the diode and a steering leg takes the same
* weight of NTR units out of I_T, so I follows (33 + code)/(49 - code) with steps near 5 %. The
* steering sits on the NMOS side because PMOS legs narrower than the 20 um mirror fingers carry
* up to three times their share, by an amount that moves with the corner. Every leg drain is on XT
* below the shared cascode, near 0.2 V as in the core sinks, and no sink is ever switched.
* Every NBT unit, fixed or leg, is its own w=1 device, as Magic extracts each finger of the drawn
* core sinks. The kit scales its corner threshold shift with the instance width (about 19 mV for
* one unit at ss and ff, 15 mV for a unit inside an nf=39 device), so a fixed diode written as one
* device made the drawn sinks carry 9 % less at slow and 7 % more at fast.
xcast NBT NCAS XT VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ NCAS unit density at 10 uA
xdtf_01 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 34 units, five fewer than without the bleed, for f(8) near the centre of the slow and fast corners
xdtf_02 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_03 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_04 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_05 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_06 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_07 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_08 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_09 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_10 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_11 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_12 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_13 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_14 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_15 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_16 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_17 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_18 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_19 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_20 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_21 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_22 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_23 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_24 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_25 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_26 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_27 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_28 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_29 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_30 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_31 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_32 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_33 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtf_34 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswt0 XT TRIMB0 DT0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ width follows the leg, drop under 3 mV
xdt0 DT0 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
xswt1 XT TRIMB1 DT1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ width follows the leg, drop under 3 mV
xdt1a DT1 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 1 of 2
xdt1b DT1 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswt2 XT TRIMB2 DT2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ width follows the leg, drop under 3 mV
xdt2a DT2 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 1 of 4
xdt2b DT2 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt2c DT2 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt2d DT2 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswt3 XT TRIMB3 DT3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ width follows the leg, drop under 3 mV
xdt3a DT3 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 1 of 8
xdt3b DT3 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt3c DT3 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt3d DT3 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt3e DT3 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt3f DT3 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt3g DT3 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt3h DT3 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsws0 XT TRIMB0 DS0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ width follows the leg, drop under 3 mV
xds0 DS0 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 steering unit
xsws1 XT TRIMB1 DS1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ width follows the leg, drop under 3 mV
xds1a DS1 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 1 of 2
xds1b DS1 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsws2 XT TRIMB2 DS2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ width follows the leg, drop under 3 mV
xds2a DS2 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 1 of 4
xds2b DS2 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds2c DS2 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds2d DS2 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsws3 XT TRIMB3 DS3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ width follows the leg, drop under 3 mV
xds3a DS3 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 1 of 8
xds3b DS3 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds3c DS3 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds3d DS3 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds3e DS3 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds3f DS3 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds3g DS3 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds3h DS3 NTR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* temperature bleed
* A gate-source voltage over res_high_po falls by about 1600 ppm/K, so taking about 13 % of each
* reference out through it gives I/IL the positive coefficient that cancels most of the loads'
* +514 ppm/K. NTR loses the same share as NBT, so the steering legs keep their weight and every
* trim code gets the same correction. Both nodes are pulled to VSS asleep, so the bleed draws
* nothing then. The strips are equal units, the NTR bleed exactly twice the NBT bleed.
xbleedt1 NBT BT1 VSS sky130_fd_pr__res_high_po w=0.35 l=225 $ 1.3 uA of I_T at tt, sets the drift f(-40)/f(125) near +1.5 %
xbleedt2 BT1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=225
xbleedr1 NTR BR1 VSS sky130_fd_pr__res_high_po w=0.35 l=225 $ the same share of the 5 uA steering reference
xbleedr2 BR1 BR2 VSS sky130_fd_pr__res_high_po w=0.35 l=225
xbleedr3 BR2 BR3 VSS sky130_fd_pr__res_high_po w=0.35 l=225
xbleedr4 BR3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=225

* sleep pull-downs
xoffbt NBT RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only
xoffbf NBF RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only
xofftr NTR RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only
xoffcas NCAS RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only

.ends soko_bias
