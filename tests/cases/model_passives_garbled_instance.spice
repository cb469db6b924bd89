* Swing resistor written as a primitive element instead of a kit subcircuit
.subckt soko_core VDD VSS S1 S2 E1 E2 NBT NBF NCAS RUN
X1 S1 S2 sky130_fd_pr__cap_mim_m3_1 l=27.2 w=27.2
R3 E1 VDD VSS sky130_fd_pr__res_high_po_0p69 l=37
X5 D1 VDD VSS sky130_fd_pr__res_high_po_0p69 l=50
.ends soko_core
