Design notes
============

Each failure met while building the first cut, with its cause and the fix. Figures come from
schematic runs at tt unless a corner is named. Where no bench or row is named, the figure comes
from a design run of the block made while building it, which is not kept in the repository.

Sequencer
---------

The run flop did not map
    Yosys stopped with "multiple asynchronous loads unsupported" on a flop that had an
    asynchronous set from EN and an asynchronous clear from POR_N. The library has no such cell
    that the reader accepts. RUN now comes from a latch that is transparent only while ALIVE is
    low, and a stop flop clocked by CLK_RAW ends the run.

Latch resets were folded into the data
    The slang reader turned both latch resets into logic on the data and enable inputs. In the
    mapped power-up case the gate and its data changed together when POR_N was released, and RUN
    rose with ALIVE still high. The RTL is now read with Yosys's own ``read_verilog -sv``, which
    keeps real reset latches (``dlrtn``).

Flops changed state with no input edge
    In the first whole-circuit run at tt the first released CLK pulse was 1.3 ns wide. The mapped
    flops of the sequencer fell to zero a few nanoseconds before a CLK_RAW edge while their clock,
    data and reset were steady. The run used a 5 ns step limit, and with it ngspice's Newton
    iteration could settle a kit flop, whose internal nodes carry no junction capacitance, in its
    other stable state. A 1 ns step limit removed it at tt, but the power-up run at fast still
    released CLK on the fourth CLK_RAW edge, and the same deck gave the fifth edge with a 0.5 ns
    limit or with gear integration. Gear integration and the 1 ns limit still left one of the 90
    duty samples (fast, seed 26) with a CLK pulse swallowed, because a counter flop fell 3.6 ns
    before a CLK_RAW edge. The cause is ngspice's charge tolerance: its default of 1e-14 C is
    larger than the charge on a kit flop's internal nodes, so the step control never looks at
    them. With ``chgtol=1e-16`` the same deck runs clean at about 1.5 times the time. Every run
    now uses ``reltol=1e-4 chgtol=1e-16 method=gear`` (the sign-off options and the header of the
    plain runs) and a 1 ns step limit. The post scripts count partial pulses on CLK and RUN, the
    power-up run counts edges and the duty row has 90 samples, so a recurrence shows as a failed
    row.

Core-only and whole-circuit frequency disagreed
    The core-only run gave 1.948 MHz at tt where the whole circuit gave 1.862 MHz. The plain runs
    did not set ngspice's ``hsa`` compatibility mode, which the kit's start-up file sets and in
    which W is the total width of all nf fingers, so every multi-finger device was nf times too
    wide. The plain runs now copy scripts/spiceinit into their folder as .spiceinit. The load
    resistors had been sized in the wrong mode, so f0 at tt came out at 1.862 MHz against the aim
    of 1.93 MHz. The sinks were raised from 41 to 42 units, which gives 1.895 MHz.

Power-up edges counted against the final supply
    The first power-up measurement found CLK_RAW edges at 90 % of the final supply, so edges made
    while VDD was still ramping were missed and the release read as the first edge at fast. The
    measurement now scales every signal by the supply of the moment, and a test case with a
    ramping supply keeps it so.

Power-on reset
--------------

False release after a supply collapse
    The first draft kept about 0.45 V on its delay node through the drain junctions when VDD
    collapsed, and its feedback latched on the next ramp, releasing POR_N at 0.9 V. A diode in the
    source of the sensing inverter now needs the delay node two thresholds up before it trips, and
    it is shorted once POR_N is high.

Comparator
----------

Runt on RUN when EN returned
    With EN low for 1.5 us the stop flop dropped RUN one edge before the synchroniser saw EN come
    back, and RUN rose again 0.7 ns later. ALIVE was forced low by RUNB, so the sequencer saw the
    bias as gone at once and took the new EN. ALIVE now follows the bias alone, through a 0.15 pF
    filter on the sense node, and the RUN low pulse is about 220 ns at tt. CLK_RAW is gated by RUN
    in the output NAND instead, so it is still held low from the moment RUN falls.

140 uA in sleep
    The gain-stage output was held low by an NMOS while both gain-pair gates sat at VDD with the
    tails off, so current ran from the mirror through the pair into the output. The output is now
    held high by a PMOS gated by ALIVE.

Unequal edges
    The gain-stage output swings from about 0.27 V to VDD, and a kit gate switching near 0.8 V saw
    its falling edge 1.5 ns late. A skewed first inverter switching near 0.97 V brought the
    difference to 0.34 ns.

Model bin at slow
    ngspice stopped at slow with "Pclm is not positive" on a pfet_01v8 of W = 0.42 um, L = 20 um.
    The sense pull-up is now W = 0.5 um.

Triangle buffer
---------------

Gain below one
    With 23.5 kohm drain loads the gain was 0.91. The inputs (L = 0.15 um at 10 uA) sit in
    moderate inversion, where 2/gm is about 15.6 kohm rather than the 6.7 kohm of the first
    estimate. The loads are now 28.4 kohm, for a gain of 1.08.

Core and bias
-------------

P-well diode model
    With the kit's pw2dn diode on each p-well the sleep operating point showed 13 uA with no
    path, and the transient stopped with "timestep too small". The model's series resistance,
    scaled by an area given in square microns, becomes picohms. The p-well junctions are
    therefore modelled as 50 fF estimated capacitors from each source to VDD, and the kit diode
    stays only for the deep n-well to substrate junction.

Chatter at wake-up
    For 100 to 150 ns after RUN, E1 - E2 crossed zero many times at millivolt level. Asleep, S2
    floats to about VDD - 22 mV, so the preset leaves only a small difference, and the tail came up
    before the sinks because NBT was loaded with long units. Sink and reference units are now
    L = 2 um, which shortened the chatter but did not remove it.

Tools
-----

Icarus Verilog 13 has no ``case`` on strings, and ``$isunknown`` on a concatenation reported
unknown for known values. The sequencer testbench uses if-chains and a reduction-XOR check.

Trim
----

The law could not reach ±3 % at the process corners
    With the sink reference at 24 fixed units and binary diode legs, f(0)/f(8) was -14.4 % and
    f(15)/f(8) +20.7 % at tt, because f follows I only as about I^0.71. The reference now has
    steering legs as well: while its bit is low, a diode leg adds units to the NBT diode and a
    steering leg, mirrored from a new NTR reference, takes the same weight out of I_T. The
    current then follows (37 + code)/(51 - code), and every step is near 4.7 % in I.

PMOS trim legs carried three times their share
    A first cut added PMOS legs of 0.8 um fingers to the NBT mirror output. Against the 20 um
    finger of the mirror diode such a finger carries 3.3 times its share at tt and 3.8 times at
    slow, and a 2.5 um finger still 1.55 to 1.65 times. The current-adding part of the law is
    therefore taken on the NMOS side by steering, and the PMOS output is two 20 um fingers.

Steps followed the count of legs that were on
    At slow the step from code 7 to code 8 was 4.4 % while its neighbours were 3.5 %, and every
    step that switched leg 0 off was smaller than the next. At ss and -40 C a single-finger device
    of W = 1 um carries about 10 % less than one finger of a multi-finger device (0.949 for two
    fingers, 0.989 for eight), and the legs were one device each. Every leg unit is now its own
    single-finger device, and the steps at slow lie between 3.3 and 3.6 %.

Stage-1 gain against the top of the law
    The stage-1 gain R1·I/m grows with the trim current, and at the top codes the conducting
    timing device goes into triode past its turn, since its drain drop 2·I·R1 exceeds its
    gate-source voltage. With R1 of 64 squares, chosen for a stage-1 gain near 4 at code 0, the
    triangle nonlinearity at TRIM = 15 rose to 2.27 % at tt and 5.7 % at fast (triangle bench),
    and the top seven codes at fast added only 16 % to the frequency. R1 is now 50 squares, which
    gives 1.18 % at tt and 1.62 % at fast at TRIM = 15, and the fixed diode and NTR units were
    recentred for it. The stage-1 gain at code 0 is then 2.49 at fast and 3.03 at slow, below the
    4 that was aimed for, and the balanced-state loop gain stays above 9.

Deck variable next to a dot
    ``wrdata trim_span_$code.txt`` stopped ngspice with "code.txt: no such variable", because a
    dot may belong to a variable name. The bench writes ``trim_span_{$code}.txt``.
