* SOKO timing-pair p-well to deep n-well junction, reverse leakage at the corner
* One p-well of the drawn core: 4.65 um by 7.24 um, from layout/soko_core.tcl.
.param area_um2=33.67 perim_um=23.78

vdnw dnw 0 {vdd}
vpwell pwell 0 0.6
xjunction pwell dnw sky130_fd_pr__model__parasitic__diode_pw2dn area={area_um2} perim={perim_um}

.control
set num_threads=1
op
let leak_pa = -i(vdnw)*1e12
let sink_share_ppm = leak_pa*1e-12/6.6e-6*1e6
echo "pwell_leak_pa = $&leak_pa"
echo "pwell_sink_share_ppm = $&sink_share_ppm"
.endc
.end
