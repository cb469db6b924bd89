* SOKO power-on reset

.subckt soko_por VDD VSS POR_N

* level detector, two NMOS drops
xfeed top POR_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, L = 0.5 um keeps its leakage low when hot
xupper top top middle VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first drop, W/L = 1 at a few hundred nA at the trip
xlower middle middle VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second drop, matches the first
xclear middle POR_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, empties the stack once released
xsense sense middle VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirrors eight times the stack current, so the stack itself stays small

* sense load
* A chain of short devices keeps the low threshold of a short PMOS, so the load holds the sense
* node high below the trip at every corner, but carries only about 2 to 3.5 uA at the trip.
xload1 VDD POR_N load1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load chain, minimum width
xload2 load1 POR_N load2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load chain, minimum width
xload3 load2 POR_N load3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load chain, minimum width
xload4 load3 POR_N load4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load chain, minimum width
xload5 load4 POR_N load5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load chain, minimum width
xload6 load5 POR_N load6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load chain, minimum width
xload7 load6 POR_N load7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load chain, minimum width
xload8 load7 POR_N sense VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load chain, minimum width
xhold sense POR_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the sense node once released, with the load off

* skewed inverters
* Each stage leans towards the reset state, so a latch powering up from near zero lands there.
xfirstp valid sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, low switching level
xfirstn valid sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low switching level
xsecondp valid_n valid VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, high switching level, L = 0.35 um for leakage when hot
xsecondn valid_n valid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, high switching level

* output, also the latch feedback
xoutp POR_N valid_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, low switching level, drives the sequencer's reset pins
xoutn POR_N valid_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds POR_N low during the ramp

* collapse clear
* kept holds about VDD less one NMOS drop. When VDD falls below kept by a PMOS threshold, gone
* rises and empties valid and POR_N, so the latch is found reset on the next ramp.
xkeep VDD VDD kept VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charges kept, blocks its return
xkept kept VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, outlasts the collapse
xcollapse gone VDD kept kept sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ own well at kept, so no junction clamps kept to VDD
xrest gone VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds gone low while VDD is up
xemptyvalid valid gone VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties valid
xemptypor POR_N gone VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties POR_N

.ends soko_por
