* SOKO comparator: E1/E2 to CLK_RAW, held low while unbiased

.subckt soko_comp VDD VSS E1 E2 NBF NCAS IREF RUN RUNB CLK_RAW ALIVE BIAS_OK

* level shift pair
* The drop from VDD to the low level is the tail current times the loads, so it grows with the
* PTAT bias and is largest when fast, where the body effect also raises the pair's VGS. Half of
* 0.5 V of drop sits in the shared resistor, so the pair keeps over 300 mV above VDSAT through the
* crossing when fast, and the gain stage's tail keeps room when slow. Fully steered, the conducting device only
* passes the tail current, so its short dip into triode at that edge when fast is harmless.
xshift1 L1 E1 T1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate load on E1, steers fully on 0.35 V
xshift2 L2 E2 T1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the E1 side
xload1 TOP L1 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, 0.25 V of swing at 5 uA
xload2 TOP L2 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ matches the L1 load
xshare VDD TOP VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, keeps the shift pair saturated when fast
xcas1 T1 NCAS Q1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two cascode units, holds the level shift
xsink1 Q1 NBF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two NBF units, 5 uA

* gain stage
xgain1 M L1 T2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ high VGS keeps the output low level down and the pair 50 mV out of triode when slow
xgain2 B L2 T2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the mirror side
xmirror1 M M VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short and wide for a low VSG when slow
xmirror2 B M VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the diode
xsink2 T2 NBF VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ three NBF units, 7.5 uA for fast edges at the output

* bias sense
* The sink is a full NBF unit against a pull-up of about 0.6 uA, so ALIVE falls once the tail
* current has dropped to about a fifth. ALIVE follows the bias alone, not RUN, because the
* sequencer takes a new EN only after ALIVE has fallen. The filter capacitor puts that about
* 200 ns after the bias is cut, so the bias gates and the preset have settled.
xsense SENSE NBF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one NBF unit
xweak SENSE VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ about 0.6 uA, the only current of the sense. W=0.42 hits a bad ss model bin
xfilter SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ 0.15 pF, about 200 ns from bias loss to ALIVE low
xalive SENSE VSS VSS VDD VDD ALIVE sky130_fd_sc_hd__inv_1

* early reference-loss warning
* A mirror of the IREF diode against a resistor pull-up, so BIAS_OK falls once the reference has
* dropped to about 45 % at tt, within some 20 ns of an abrupt loss and well before the core stops.
* The mirror reads IREF itself rather than the PTAT bias, which falls later and moves with
* temperature. The resistor's current follows R and VDD only, so the trip spans about 37 to 55 %
* of IREF over the corners. Once tripped the switch shorts the top segment, so IREF must return
* to about 55 % at tt (67 % at worst) before BIAS_OK rises again, and a slow decay gives one clean
* edge. The RUN switch cuts the leg while asleep, when the open pin floats up.
xwsense WSENSE IREF WRUN VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.4 of the IREF diode, 4 uA when sound
xwrun WRUN RUN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 10 mV
xwbottom WMID WSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=410 $ 410 kohm, return near 2.2 uA at tt
xwtop VDD WMID VSS sky130_fd_pr__res_high_po w=0.35 l=90 $ 90 kohm, trip near 1.8 uA at tt
xwshort WMID BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on while BIAS_OK is low
xwarn WSENSE VSS VSS VDD VDD BIAS_OK sky130_fd_sc_hd__inv_1

* output held high while unbiased
xhold B ALIVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off while running

* output path
* B swings from the gain stage's tail, near 0.26 V, up to VDD. The first inverter is skewed to
* switch near 0.97 V, the middle of that swing, because a kit gate switching near 0.8 V makes the
* falling edge of B about 1.5 ns later than the rising one.
xskewp X B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong side of the skewed inverter
xskewn X B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak side, threshold near 0.97 V
xgate X ALIVE RUN VSS VSS VDD VDD NCLK sky130_fd_sc_hd__nand3_1
xdrive NCLK VSS VSS VDD VDD CLK_RAW sky130_fd_sc_hd__inv_2

.ends soko_comp
