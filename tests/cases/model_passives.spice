* Kit passives of soko_core in both node orders, among devices and subcircuits that must be left out
.subckt soko_core_copy VDD VSS S1 S2 E1 D1
X90 S1 S2 sky130_fd_pr__cap_mim_m3_1 l=9 w=9
X91 E1 VDD VSS sky130_fd_pr__res_high_po_0p69 l=9
X92 D1 VDD VSS sky130_fd_pr__res_high_po_0p69 l=9
.ends soko_core_copy

.subckt soko_core VDD VSS S1 S2 E1 E2 NBT NBF NCAS RUN
X0 VSS NBT q1 VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=2
X1 S1 S2 sky130_fd_pr__cap_mim_m3_1 l=27.2 w=27.2
X2 s2 s1 sky130_fd_pr__cap_mim_m3_1 l=27.1 w=27.3
X3 E1 VDD VSS sky130_fd_pr__res_high_po_0p69 l=37
X4 VDD e1 VSS sky130_fd_pr__res_high_po_0p69 l=38
X5 d1 VDD VSS sky130_fd_pr__res_high_po_0p69 l=50
X6 VDD D1 VSS sky130_fd_pr__res_high_po_0p69
+ l=51 $ stage-1 resistor on a continuation line
* X7 E1 VDD VSS sky130_fd_pr__res_high_po_0p69 l=99
X8 E2 VDD VSS sky130_fd_pr__res_high_po_0p69 l=36
X9 d2 VDD VSS sky130_fd_pr__res_high_po_0p69 l=49
X10 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=37
X11 S1 VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X12 E1 VDD sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X13 S1 S2 VSS sky130_fd_pr__res_high_po_0p69 l=12
X14 E1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends soko_core

.subckt soko_tri VDD VSS S1 S2 E1 D1
X20 S2 S1 sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X21 VDD E1 VSS sky130_fd_pr__res_high_po_0p69 l=8
X22 VDD D1 VSS sky130_fd_pr__res_high_po_0p69 l=8
.ends soko_tri
