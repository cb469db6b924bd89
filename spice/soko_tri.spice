* SOKO triangle buffer: degenerated NMOS pair on the timing-capacitor sources

.subckt soko_tri VDD VSS S1 S2 NBF TRIP TRIN

* input pair
xinp TRIP S2 SP VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ wide and short for a low VGS, so the tails stay saturated at the lowest S when slow
xinn TRIN S1 SN VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matches the S2 input

* degeneration and loads
xdegen SP SN VSS sky130_fd_pr__res_high_po w=0.35 l=35.2 $ 36 kohm, tails stay above the peak signal current
xloadp VDD TRIP VSS sky130_fd_pr__res_high_po w=0.35 l=27.6 $ 28.4 kohm, gain near 1.1 with the degeneration and 2/gm
xloadn VDD TRIN VSS sky130_fd_pr__res_high_po w=0.35 l=27.6 $ matches the TRIP load

* tail sinks, no cascode because the sources sit near 0.12 V when slow
xtailp SP NBF VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four NBF units, 10 uA
xtailn SN NBF VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four NBF units, 10 uA

.ends soko_tri
