* SOKO model parameters: power-on reset release on a 10 us supply ramp
.include @HEADER@
.include @CELLS@
.include @NETLIST@

vramp vramp 0 pwl(0 0 10u {vdd} 12u {vdd})
xpor vramp 0 por_n soko_por
cpor por_n 0 20f $ estimate, reset pins and wire

.control
set num_threads=1
save v(vramp) v(por_n)
tran 10n 12u 0 10n
set wr_singlescale
set wr_vecnames
wrdata por.txt v(vramp) v(por_n)
.endc
.end
