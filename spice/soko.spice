* SOKO top level
.subckt soko VDD VSS EN IREF TRIM0 TRIM1 TRIM2 TRIM3 CLK READY TRIP TRIN

* enable input buffer
xenbuf EN VSS VSS VDD VDD en_int sky130_fd_sc_hd__buf_2

* analog blocks
xbias VDD VSS IREF run run_n TRIM0 TRIM1 TRIM2 TRIM3 clk_int bias_ok nbt nbf ncas soko_bias
xcore VDD VSS s1 s2 e1 e2 nbt nbf ncas run soko_core
xtri VDD VSS s1 s2 nbf TRIP TRIN soko_tri
xcomp VDD VSS e1 e2 nbf ncas IREF run run_n clk_raw alive bias_ok soko_comp
xpor VDD VSS por_n soko_por

* sequencer, mapped onto sky130_fd_sc_hd
xseq en_int clk_raw alive bias_ok por_n run run_n clk_int ready_int VDD VSS soko_seq

* output buffers
xclkbuf clk_int VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_4
xreadybuf ready_int VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

* wire loads, estimated for a 150 um x 150 um macro
cw_nbf nbf VSS 20f
cw_ncas ncas VSS 15f
cw_nbt nbt VSS 10f
cw_clkraw clk_raw VSS 10f
cw_alive alive VSS 5f
cw_biasok bias_ok VSS 5f
cw_run run VSS 25f
cw_runn run_n VSS 25f
cw_clk clk_int VSS 8f
cw_trip TRIP VSS 10f
cw_trin TRIN VSS 10f
.ends soko
