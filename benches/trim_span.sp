* SOKO whole circuit: CLK_RAW frequency at trim codes 0, 8 and 15
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/soko_bias.spice
.include ../spice/soko_core.spice
.include ../spice/soko_tri.spice
.include ../spice/soko_comp.spice
.include ../spice/soko_por.spice
.include ../build/soko_seq.spice
.include ../spice/soko.spice
.include include/fixture.sp

vbench vbench 0 {vdd}
iset pref 0 10u

* EN rises at 200 ns
venable enin 0 pwl(0 0 200n 0 201n {vdd})

* Each code is a fresh start from EN, and the run keeps one mismatch sample for all three. The
* stop times leave six full CLK_RAW periods at the slow corner, where code 0 runs near 1.2 MHz
* and the first edge comes near 1.3 us.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 8 15
  if $code eq 0
    set stop = 6.6u
  else
    if $code eq 8
      set stop = 5.4u
    else
      set stop = 4.4u
    end
  end
  alterparam trim_code=$code
  reset
  save v(xdut.clk_raw)
  tran 1n $stop 0 1n
  wrdata trim_span_{$code}.txt v(xdut.clk_raw)
end
.endc
.end
