* SOKO bias: PTAT cell from IREF, cascoded mirror bank and the NBT trim

.subckt soko_bias VDD VSS IREF RUN RUNB TRIM0 TRIM1 TRIM2 TRIM3 NBT NBF NCAS

* reference input and sleep cut-off
xswref IREF RUN NREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 5 mV at 10 uA
xmref NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ near weak inversion at 10 uA
xoffref NREF RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only

* PTAT cell
xmptat PG NREF SPTAT VSS sky130_fd_pr__nfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ four times the reference width at half its current
xrptat SPTAT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=31.5 $ sets I_P to 5 uA at tt, same width as the core loads

* PMOS mirror
xmpd PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short enough for 1.62 V, long enough to match
xoffpg PG RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up only
xmpf NBF PG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA into the NBF diode
xmpc NCAS PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 uA into the NCAS diode
xmpt NBT PG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ I_T = 5 uA into the NBT diode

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

* NBT diode, 24 fixed units and binary legs
* The legs share one cascode with the fixed units, so every unit drain sits near 0.2 V as in the
* core sinks. A leg leaves through the switch in its drain, and no sink is ever switched.
xcast NBT NCAS XT VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ NCAS unit density at 5 uA
xdt24 XT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=24 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24 units
xswt0 XT TRIMB0 DT0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 5 mV
xdt0 DT0 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
xswt1 XT TRIMB1 DT1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 5 mV
xdt1 DT1 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units
xswt2 XT TRIMB2 DT2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 5 mV
xdt2 DT2 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units
xswt3 XT TRIMB3 DT3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 5 mV
xdt3 DT3 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 units

* sleep pull-downs
xoffbt NBT RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only
xoffbf NBF RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only
xoffcas NCAS RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only

.ends soko_bias
