* SOKO core: source-coupled multivibrator with a floating timing capacitor

.subckt soko_core VDD VSS S1 S2 E1 E2 NBT NBF NCAS RUN

* timing pair, each in its own p-well tied to its source
xm1 D1 E1 S1 S1 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near weak inversion at 2I for a small m
xm2 D2 E2 S2 S2 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches M1
xr1a VDD D1 VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ 23.6 kohm, the most that keeps the triangle within 2 % at TRIM = 15 when fast
xr1b VDD D2 VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ matches R1 on D1

* p-well and deep n-well junctions
* The kit's pw2dn diode is given here as its capacitance at 0.8 V of reverse bias. Its series
* resistance scales to picohms at these areas, and on a source node ngspice then fails the DC
* solution or breaks current balance by microamps.
cpw1 S1 VDD 50f $ estimate, 120 um2 p-well of M1 with its 58 um edge
cpw2 S2 VDD 50f $ estimate, 120 um2 p-well of M2 with its 58 um edge
xdnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=120 $ estimate, deep n-well under both p-wells

* timing capacitor, halves in anti-parallel
xc0a S1 S2 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF half
xc0b S2 S1 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF half, plates swapped

* matched sinks with low-voltage cascodes
xcas1 S1 NCAS Q1 VSS sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ NCAS unit density at 6.6 uA
xsink1 Q1 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=42 l=2 nf=42 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ 42 NBT units for f0 near 1.9 MHz at tt, area for 1.5 % matching
xcas2 S2 NCAS Q2 VSS sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ matches the S1 cascode
xsink2 Q2 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=42 l=2 nf=42 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ matches the S1 sink

* swing pair
xm3 E1 D1 TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for gain, area for offset
xm4 E2 D2 TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches M3
xra VDD E1 VSS sky130_fd_pr__res_high_po w=0.69 l=37 $ IL*R near 0.36 V, swing over m at least 7 at fast
xrb VDD E2 VSS sky130_fd_pr__res_high_po w=0.69 l=37 $ matches the E1 load
xcast TAIL NCAS QT VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ eight cascode units
xsinkt QT NBF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ eight NBF units, IL = 20 uA

* start preset
* S2 gets an idle copy of the preset device so that both sources carry the same junction.
xpreset S1 RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds S1 only, nothing pulls against it
xpresetdummy S2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ junction twin of the preset

* estimated wire loads
cws1 S1 VSS 40f $ estimate, wire and MIM bottom plate
cws2 S2 VSS 40f $ estimate, wire and MIM bottom plate
cwe1 E1 VSS 5f $ estimate
cwe2 E2 VSS 5f $ estimate
cwd1 D1 VSS 3f $ estimate
cwd2 D2 VSS 3f $ estimate

.ends soko_core
