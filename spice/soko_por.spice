* SOKO power-on reset

.subckt soko_por VDD VSS POR_N

* delay node
xcharge Y VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so Y charges only once VDD passes about 1 V, and slowly
xdelay Y VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, about 0.3 us from 1.3 V to release

* sensing inverter with a raised threshold
* The diode under the input device keeps YB high until Y is above two thresholds, so the charge
* that Y keeps after a supply collapse (about 0.4 V) cannot release POR_N on the next ramp.
xsensep YB Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, Y sees little load
xsensen YB Y SOURCE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, matches the pull-up
xdiode SOURCE SOURCE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one threshold of offset
xbypass SOURCE POR_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shorts the diode once released, so YB goes to VSS
xhold VDD YB sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, YB follows VDD up during the ramp

* snap feedback
xsnap Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls Y to VDD after the trip, so the edge is clean and nothing conducts

* output
xoutp POR_N YB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the sequencer's reset pins
xoutn POR_N YB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds POR_N low during the ramp

.ends soko_por
