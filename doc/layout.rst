Drawn core
==========

The core (soko_core) is drawn by one Magic Tcl script, layout/soko_core.tcl, from the kit's device
generators. `make layout` runs it and writes build/layout/soko_core.mag, its device cells and
build/layout/soko_core.gds, which both sign-off configurations read. Every size sits in one table at
the top of the script and follows the schematic, and the floorplan is computed from those sizes.

.. figure:: soko_core_layout.png

   The drawn core as written by layout/soko_core.tcl, rendered from build/layout/soko_core.gds by
   `make layout-png`. C0 is at the top, the sink array in the middle, the loads at the bottom.

Floorplan
---------

The block is 127.4 um wide and 138.0 um tall and is symmetric about one vertical axis. Side 1
(S1, D1, E1) is on the left, side 2 on the right.

============================ ==============================================================================
Group                        As drawn
============================ ==============================================================================
C0                           Two MIM squares of 27.2 um side by side on the axis, wired anti-parallel, so
                             S1 and S2 each see one bottom plate. The crossings run below the squares, S1
                             on metal4 and S2 on metal3, with equal lengths
M1, M2                       Four fingers of 5 um each, in two p-wells of one deep n-well split by a 2 um
                             n-well strip. Each p-well is tapped onto its own source bar
Sinks                        Two rows, A B B A over B A A B, one dummy at each row end
Cascodes                     One row A B B A above the first sink row, each section two fingers
IL tail and its cascode      Split into halves at both ends of the sink and cascode rows, joined on QT
M3, M4                       Dummy A B B A dummy, each A or B a two-finger device of 10 um
Loads                        One row of straight res_high_po strips: dummy Ra R1a R1b Rb dummy
Preset and twin              One guarded n-well on the axis between the C0 crossings and the deep n-well,
                             with equal metal2 runs to the S buses
============================ ==============================================================================

The S buses run on metal3 down both sides of the deep n-well from C0 to the cascode drains, and
no other net runs under or over C0. The D and E buses run on metal3 near the axis from the timing
pair past the swing pair to the loads. Ports are labelled on metal in the top cell.

Where the drawing departs from the architecture:

- 42 sink units do not split into four equal sections, so each row has end sections of 11 units
  and middle sections of 10. A and B still share one centroid in each row.
- Each load is one strip, so a pair is placed mirror-symmetric about the axis (R1a and R1b
  adjacent in the middle, Ra and Rb one strip further out) rather than interleaved.
- The MIM top contact covers 5 % of each square (the generator's ccov). Magic's rules count
  metal4 over metal3 across the whole square at 84 aF/um², although the MIM's own top plate
  shields it, and with a full contact this added 142 fF between S1 and S2.

Sign-off figures
----------------

`signoff run signoff/soko_core.toml` finds no DRC error in the kit's KLayout deck or in Magic, and
netgen matches the layout to spice/soko_core.spice. Netgen sums the fingers, and the extracted
widths equal the schematic's totals (M1 to M4 20 um each, sinks 42 um, cascodes 21 um, tail and
its cascode 64 um). Extraction gives these capacitances on the S nodes, C0 itself excluded:

========== ======== ======== ======================
Node       to VSS   to VDD   to the other S node
========== ======== ======== ======================
S1         24.4 fF  5.5 fF   21.7 fF
S2         23.8 fF  5.6 fF   21.7 fF
========== ======== ======== ======================

The VDD part is the p-well over the deep n-well (0.12 fF/um² in Magic's rules) and the wiring.
Magic extracts no diode for the deep n-well, so that junction is only a capacitance between VDD
and VSS.

Core frequency at TRIM = 8 (bench core, extracted core with the bias, triangle buffer and
comparator as schematic), from `signoff run signoff/soko_core.toml` with the NBT diode in
single-finger units and the 120 um buffer inputs: 1.938 MHz at tt, 1.634 MHz at slow and
2.354 MHz at fast (SIGNOFF PASS, planted load-length fault caught). Before the diode was written
in single-finger units the same run gave 1.959, 1.553 and 2.485 MHz. The planted fault draws the swing loads at the
length of the stage-1 loads.

Earlier design runs of the same bench, before the bias of the wider trim was in:

============================================= ========= ========= =========
Load sizes                                    tt        slow      fast
============================================= ========= ========= =========
R1 of 47 squares, R of 34.5                   1.926     1.507     2.474
R1 of 64 squares, R of 37                     1.669     1.296     2.136
R1 of 50 squares, R of 37 (current)           1.763     1.377     2.267
============================================= ========= ========= =========
