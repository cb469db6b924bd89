* Kit passives in a subcircuit that is not soko_core
.subckt soko_core_copy VDD VSS S1 S2 E1 D1
X1 S1 S2 sky130_fd_pr__cap_mim_m3_1 l=27.2 w=27.2
X3 E1 VDD VSS sky130_fd_pr__res_high_po_0p69 l=37
X5 D1 VDD VSS sky130_fd_pr__res_high_po_0p69 l=50
.ends soko_core_copy
