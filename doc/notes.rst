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
    row. A looser ``reltol=1e-3`` on the duty deck alone, tried to shorten CI, brought the fault
    back at once. At slow, mismatch sample 1, the READY flop fell in a quiet low phase with its
    clock, data and clears steady, the gate closed for one period and the duty read 25.05 %
    (``signoff sim ... duty --corner slow --samples 2``, extracted core). The tolerances stay, and
    the duty run was shortened instead (EN at 50 ns, stop at 5 us).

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

EN returning after the second edge of a shutdown
    EN that returned 30 ns after the second CLK_RAW rising edge after its fall gave one more CLK
    pulse, then a full sleep with RUN low, and the clock that stays came 5.56 us after the
    return at slow, TRIM = 8, against the 5 us of the wake-up row (en_rewake, whole circuit,
    drawn core extracted). The stop flop read only the second synchroniser flop and the gate
    enable, so at the fourth edge it took the stop while the first flop already held EN high
    again. The full sleep then waited for ALIVE to fall and a whole wake-up followed. The
    en_return rows had looked only at pulse widths, runts and the end state at tt, and the
    sequencer testbench noted the shutdown without timing what came after it. The stop now also
    needs the first flop low, so it is taken only after EN was low at three rising edges in a row,
    and the latest return that still finds the stop taken is one period before it rather than
    two. With the same case the clock came 2.56 us after the return at slow, and with the return
    after the third edge, which now finds the stop taken, 4.91 us. The testbench's return sweep
    with the model's slow set gives 4.50 us, and 5.14 us with the old decision planted back
    (seq_stop_reads_sync). The circuit keeps less margin than the
    model shows, because after a short sleep the core already runs when ALIVE rises, ALIVE's rise
    makes the first CLK_RAW edge and the release count misses it, so CLK comes on the sixth edge
    after RUN (the same deck at slow with ALIVE saved: ALIVE rose 2 ns before that edge).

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
    stays only for the deep n-well to substrate junction. Since the core is drawn, extraction
    gives the capacitance, and the leakage is checked apart: the same diode alone at an
    operating point does converge, and gives at most 40 pA a p-well at fast
    (benches/pwell_junction.sp, doc/pwell_junction.txt), so nothing of it is missing from the
    transients at the scale of a sink current.

Chatter at wake-up
    For 100 to 150 ns after RUN, E1 - E2 crossed zero many times at millivolt level. Asleep, S2
    floats to about VDD - 22 mV, so the preset leaves only a small difference, and the tail came up
    before the sinks because NBT was loaded with long units. Sink and reference units are now
    L = 2 um, which shortened the chatter but did not remove it.

Tools
-----

Icarus Verilog 13 has no ``case`` on strings, and ``$isunknown`` on a concatenation reported
unknown for known values. The sequencer testbench uses if-chains and a reduction-XOR check.

Drawn core
----------

Stale device cells
    A second run of the layout script drew over the device cells that Magic loaded from the first
    run's .mag files, and KLayout found over a thousand licon errors. The script now empties
    build/layout before it draws.

Cell named by its path
    Saving the top cell as build/layout/soko_core renamed it, and the GDS top cell carried the
    folder in its name. The script now works inside the output folder and saves bare names.

Contacts too close to C0
    The S1 crossing 1.0 um below the squares broke capm.2b_a (1.2 um from the bottom plate) in
    KLayout and capm.11 in Magic. The crossings now run 1.6 um and 3.0 um below.

Tail halves on two nets
    The tail sink and its cascode are drawn as halves at both ends of the array, and netgen saw
    12 transistors against 10 because each half had its own QT. A metal2 strap below the cascode
    row joins them.

Start-up chatter in the core bench
    The first bench measured 45.97 MHz on the schematic at tt, because the fourth zero crossing of
    E1 - E2 still fell in the chatter after RUN. The bench now measures three periods from
    1.5 us.

MIM top plate counted twice
    Magic's rules count metal4 over metal3 across the whole MIM square (84 aF/um²), although the
    MIM's top plate shields it. With the generator's full top contact this put 142 fF between S1
    and S2, and the slow corner fell to 1.450 MHz on the extraction. The top contact now covers
    5 % of each square, which leaves 21.7 fF.

Deep n-well area
    A deep n-well of 30 um by 15 um gave 22 fF from each source to VDD, since the whole p-well sits
    over it. With the wells drawn tight around M1 and M2 (about 34 um² each) it is 5.5 fF.

Loop buses side by side
    The D and E buses first ran 1.17 um apart near the axis and coupled E1 to D1 by 5.3 fF and D1
    to D2 by 3.4 fF. They now run 1.2 um and 5.5 um from the axis (3.4 fF and 2.2 fF). With the
    narrow top contact and the tight wells the slow corner rose from 1.450 to 1.507 MHz with R1 of
    47 and R of 34.5 squares.

Deep n-well diode
    Magic extracts the ps2dn diode only under the photodiode marker, so the schematic's estimated
    deep n-well diode could not match LVS and was removed. Extraction keeps its area capacitance
    between VDD and VSS, not its leakage.

Bias loss and power-on reset
----------------------------

The core stops soon after an abrupt loss of IREF
    With IREF removed in 20 ns the PTAT bias falls to about 30 % within 200 ns, because the
    reference diode discharges its own gate and pin capacitance, and the core's swing falls with
    IL. The half period in progress ends early once the swing drops below the capacitor voltage,
    and the CLK_RAW pulse after it was 58 ns at tt (iref_return bench, loss at 5 us). A first
    warning that sensed the PTAT sink current and reached the gate only through the gate-enable
    flop let that pulse through. The warning now clears the gate enable and READY asynchronously,
    and the low-phase latch still holds a pulse that has begun.

A PTAT sense trips late when hot
    A sense of two NBF units against a resistor trips at a share of the bias that follows the
    resistor but not the temperature of the PTAT current. At ff, 1.62 V, 125 C with low R and C it
    tripped 118 ns after the loss, while a cut low phase had already started a CLK_RAW pulse, and
    CLK got a pulse of 0.366 of the period. The warning now reads a mirror of the IREF diode at the
    IREF pin, which falls before the PTAT output, and trips 17 ns (fast) to 31 ns (slow) after the
    loss, 27 ns at that crossing.

The warning threshold against the power-up reference
    With the warning at 60 % of IREF and its return at 70 %, the power-up bench never released CLK
    at tt. Its reference was a resistor on the mirror diode, which gave 5.9 uA at tt and 4.1 uA at
    slow instead of the 10 uA its comment claimed, because the diode needs 1.28 to 1.47 V at
    10 uA. The bench now ramps a 10 uA reference over the last microsecond of the supply ramp, and
    the warning trips near 45 % and returns near 55 % at tt, so a reference 30 % low still runs
    at every corner.

Comparisons in ngspice control blocks
    ``let x = a > b`` in a control block is an output redirection, not a comparison, and wrote a
    file named after the right-hand side. The benches use ``gt`` and ``lt``.

The reference pin spikes at wake-up
    When RUN closes the pin switch the 2 pF pin capacitance discharges into the reference diode,
    and i(vref) peaks at 15 to 22 uA. The loss-and-return script first took half of the peak as
    its level and found no loss. It now takes half of the final value.

Comparator level shift in triode when fast
    The drop from VDD to the level shifter's low output is the tail current times the loads. The
    tail is PTAT, so the drop grows by about a third at 125 C, and the body effect raises the
    pair's VGS at the high source level. At fast the conducting device sat at 37 mV of VDS in
    triode (operating-point table). Halving the shared load to 50 kohm raises both levels by
    0.25 V at tt, and the wider mirror (W = 8 um) keeps the gain pair's drain up when slow. The
    operating-point table (``make op-table``, schematic) now gives at slow 0.231 V for the
    level-shift pair, 0.054 V for the gain pair and 0.221 V for the gain-stage tail, and at fast
    every comparator device above 0.14 V except the level-shift pair at -0.032 V. That figure is
    taken while the device carries the whole tail, fully steered, where it only passes the tail
    current to its load. A DC sweep of E1 - E2 with the bias block (a design run) keeps it 0.32 V
    or more above VDSAT within 0.1 V of the crossing at fast and 98 mV when steered, and the duty
    bench without mismatch gives 49.83 % (tt), 49.85 % (slow) and 49.83 % (fast), so the two
    delays stay matched. A narrower pair (W = 1 um, L = 1 um) left it at -0.040 V and was not
    kept.

The power-on reset releases early on a slow ramp
    On a 1 ms ramp the delay node follows VDD, so the sensing inverter's input sits near VDD and
    its pull-up is off. The sensing node is then held only by its 32 fF coupling capacitor, and at
    tt and fast POR_N follows VDD from below 1 V (por_ramp review run). A pull-up on the sensing
    node gated by POR_N holds it: with L = 4 um the fast corner releases at 1.40 V on the 1 ms
    ramp, but at slow the stack never overcomes it and draws 570 nA, and with L = 8 or 12 um slow
    works and fast still fails. The delay node has since been replaced by a level detector (see
    the last section).

The half period under way at the loss, at the crossings
    At ss, 1.62 V, -40 C with low R and C and at ff, 1.98 V, 125 C with high R and C the CLK pulse
    under way when IREF is removed ends 70 to 140 ns after the loss, at 0.377 and 0.365 of the
    period (doc/crossings.txt). The warning trips after that pulse has begun, and the latch cannot
    lengthen it. Only a bias that rides through the loss for half a period would keep it whole.
    This is listed with the crossings.

An ALIVE edge counted as a CLK_RAW edge
    At ss, 1.62 V, -40 C the core is already running when ALIVE rises after the reference returns,
    so the comparator's gate gives a 110 ns CLK_RAW pulse that starts with ALIVE. The count's clear
    is released at the same moment and misses that edge, and CLK returns on the sixth CLK_RAW edge
    with whole pulses. This is listed with the crossings.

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

Integration
-----------

Linearity at the top trim code with the extracted core
    On the schematic the triangle stayed within 1.70 % at fast and TRIM = 15 (core bench with the
    triangle measurement), and with the drawn core extracted it read 2.30 % (sign-off run). The
    bend is in S2 - S1 itself (2.57 % before the buffer, 2.32 % after it). The S-node loads were
    not the cause: 35 fF more on each S node of the schematic gave 1.66 %, and the drawn finger
    widths of M1 and M2 (four of 5 um) 1.73 %. The cause was the sink current, 6 % higher in the
    extracted core at fast (next note), which puts the conducting timing device deeper in triode.
    In triode the held source follows its drain, so as the device's current falls by u·I before
    the turn its source rises by up to R1·u·I instead of about m·u/2. With the sinks mended the
    row reads 1.72 % at fast and TRIM = 15 (triangle bench, whole circuit, extracted core).

Drawn sinks against a multi-finger diode
    The extracted core ran at 1.553 MHz at slow and 2.485 MHz at fast, a ratio of 1.600, against
    1.61 and 2.37 MHz (1.47) on the schematic. The kit's nfet_01v8 scales its corner threshold
    shift (15 mV at ss and ff) by a factor that falls with the instance width, and Magic extracts
    every drawn finger as its own device. A unit of W = 1 um alone gets 19.1 mV, a unit inside the
    NBT diode written as one nf=39 device 14.9 mV, so the drawn sinks carried 9 % less than the
    diode's units at slow and 7 % more at fast (DC run of one unit against one finger of an nf=42
    device at the sink bias). Every NBT diode unit and every sink and IL tail finger of the
    schematic core is now its own device, like the trim legs. The extracted core then gives
    1.652, 1.959 and 2.382 MHz at slow, tt and fast (``signoff run signoff/soko_core.toml``).
    The NTR diode is still one nf=24 device against single-finger steering legs. Written as units
    too, it took the up span at fast from 26.8 to 25.7 %, next to the row's 25.5 %, so it is kept.

Where the frequency spread comes from
    Core bench with the extracted core at TRIM = 8, one corner setting at a time from tt (1.938 MHz):
    high and low R give -13.1 and +19.1 %, high and low C -10.3 and +12.2 %, both together -22.1 and
    +33.6 %, a ratio of 1.715 from the passives alone, which is more than the band's 1.667. ss and ff
    transistors give +3.9 and -3.8 %, -40 and 125 C +2.8 and -5.2 %, 1.62 and 1.98 V +0.9 and
    -0.7 %. The transistor, temperature and supply terms run against the passives at both
    specified corners, so the slow and fast corners land at 1.634 and 2.354 MHz (ratio 1.44).
    Where passives go with them, at the crossings, no centring holds the band.

Tail and gain-pair margin at slow
    The triangle buffer's tails kept 30 mV of saturation margin at slow and TRIM = 15, because the
    lowest S level falls as the trim current rises. Input devices of 120 um (from 40 um) lower the
    gate-source voltage at 3 uA at slow from 0.612 to 0.584 V and give 57 mV (80 um gave 47 mV).
    They add about 42 fF of gate on each S node and lower the frequency by 1.1 %. The comparator's
    gain pair kept 49 mV there: W = 1.5 um (from 2 um) gives 61 mV and W = 1 um 73 mV, while L = 1 um
    gave 15 mV (core bench, extracted core).

Stage-1 gain at the low trim end
    The conducting timing device stays saturated only while 2·R1·I stays below its gate-source
    voltage less VDSAT, about 0.45 V at fast. A stage-1 gain of 4 at code 0 sets 2·R1·I at code 15
    to 8·m·I(15)/I(0), about 1.0 V at fast (m = 60 mV, current ratio 2.1), so a further 0.5 V is
    needed there. Three attempts, core runs and core bench with the schematic core at code 0 and
    15 (stage-1 gain at fast and slow, then nonlinearity at fast):

    ==================================================== ============= ============= =============
    Change                                               gain, fast    gain, slow    TRIM 15
    ==================================================== ============= ============= =============
    R1 of 65 squares                                     3.32          3.82          4.97 % fast
    R1 of 79 squares, swing loads from a shared 40 um    4.01          4.62          11.7 % slow
    load, so the E-node high level is 0.5 V lower at fast
    R1 of 79 squares, M1 and M2 at L = 1 um              3.89          4.42          6.93 % fast
    ==================================================== ============= ============= =============

    The shared load keeps the timing device saturated at fast (1.75 %), but it moves both S
    nodes down by the same drop. At slow the lowest S falls to 0.36 V and the buffer's tails go
    into triode (-31 mV), which bends the triangle. The gain stays at 2.57 (fast) and 2.95 (slow) at
    code 0, with the balanced-state loop gain above 9 and swing over m above 7.

A cut pulse at fast after the loss of IREF
    The loss-and-return run gave 0.490 of a period at fast on the schematic and 0.397 with the
    extracted core. The collapse of the swing still ends the pulse under way at the loss, and
    with the lighter S nodes it ends sooner in that run. Listed with the other open rows.

Power-on reset level detector
-----------------------------

The reset now compares VDD with two NMOS drops. A stack of two diode-connected devices feeds a
sense device eight times wider, against a load of eight short PMOS in series, and a latch of three
skewed inverters switches the detector off once POR_N is high. The figures below are from the
por_ramp review run (schematic) unless another run is named.

A long load lost to the sense device at low supply
    With a single long PMOS load (L = 8 um) the sense node sat below half the supply from 0 to
    about 0.5 V at fast, since a long PMOS has a far higher threshold than the sense NMOS, so the
    detector read the supply as valid before it was. A chain of eight minimum PMOS keeps the
    short device's low threshold and is still weak in strong inversion. With the sense device
    eight times the stack the trip falls at 1.30 V at tt, 1.41 V at slow and 1.17 V at fast in a
    DC sweep of the detector alone.

The latch powered up released
    With the load gated by the first inverter's output and plain inverters after it, the latch
    landed in the released state at about 0.3 V on the 1 ms ramp at tt, and POR_N rose at 0.49 V.
    The load, the stack switch and the hold device now take POR_N itself, three inverters away
    from the sense node, and each inverter is sized to lean towards the reset state (a weak L = 8
    um pull-up after the sense node, a strong pull-up in the second stage, a weak output
    pull-up).

Charge left on the latch after a collapse
    At slow, after VDD fell to 0 V in 1 us, POR_N kept 0.46 V and the first inverter's output
    0.26 V for the whole 20 us at 0 V, because the PMOS drain junctions stop conducting below
    about 0.5 V at -40 C, and the latch came back released on the next ramp. A PMOS draining that
    node to VSS with its gate at VDD, a capacitor holding it down and stronger reset-side sizing
    all failed at slow, since every gate drive left at 0 V is below threshold there. A collapse
    clear now does it. A capacitor charged to VDD less one NMOS drop keeps its charge when VDD
    falls, and once VDD is a PMOS threshold below it, a PMOS with its own well at that capacitor
    raises a node that empties POR_N and the latch through two NMOS. POR_N is at 0 V within
    0.1 us of VDD reaching 0 V, and the clear lets go at about 0.5 V of the next ramp. It acts
    on a fall over 1 ms as well. A dip that stops short of 0 V is another matter. In a design run
    of the block alone a 2 us dip reset the latch only below about 0.5 V at tt and 0.3 V at fast,
    and at slow not even at 0.3 V, so a brown-out that is not a collapse is not covered.

Short PMOS leakage when hot
    The first complete version drew 225 nA at fast once released. A PMOS of W = 1 um, L = 0.15 um
    that is off leaks about 210 nA at ff and 125 C, against 1 pA at L = 0.5 um. Every PMOS that is
    off after release is now 0.35 um long or more, except the series load chain, and the block
    draws 1.3 nA at fast and 0.09 nA at tt.

A loss early in a high phase cut the pulse at every corner
    After IREF is removed in 20 ns the core's swing collapses 70 to 140 ns later and ends the half
    period in progress. In the bench the warning falls 37 ns after the loss begins, but the gate
    closes only in a low phase, so a pulse under way was cut whenever the loss came early in a
    high phase. Plain runs at fast with the extracted core, the loss stepped over one period, gave
    0.400 of the period at phase 0.10 and 0.422 at phase 0.27, and whole pulses (0.496 to 0.498)
    from phase 0.44 to 0.94. The sign-off run's loss at 6.5 us falls at phase 0.16 (0.397). The
    row had been met at tt and slow only because there the loss fell late in a high phase. At tt
    the same runs gave 0.382 at phase 0.16 and 0.433 at phase 0.33.

Held mirror gates
    A switch between the PTAT diode and the PMOS mirror gates now opens while BIAS_OK is low and
    CLK is high, so the sinks and tails keep their current until the pulse ends on the core's own
    turn. It closes in the low phase once the gate has stopped the clock, and the bias then decays
    as before, so ALIVE still ends the run. Without a filter the gates had already moved 18 mV in
    the 37 ns before the switch opened, the swing kept shrinking ahead of the sink current, and
    the pulse still ended at 0.443 of the period at phase 0.27. A 250 kohm filter ahead of the
    switch gave at least 0.480 and the 500 kohm filter at least 0.484 (phase 0.33), over eight
    phases at fast (plain runs, extracted core). At tt six phases give at least 0.492 and at slow
    four phases at least 0.496. What is left comes from the 3 mV that the gates
    still move before the warning and from the switch's charge. The filter slows the start of
    the bias. The first released edge comes about 0.2 us later (top bench, 2.57 us at tt), and the
    core start-up from the worst initial state takes 0.59, 0.78 and 0.82 us at fast, tt and slow
    against 1.5 us, where it took 0.09 to 0.17 us before (startup bench, signoff sim). A bypass
    of the filter while BIAS_OK and CLK are both low would give the start back, and is not built
    yet.

Stop flop cleared by RUN
    The Icarus test also passed on a copy of the sequencer whose stop flop is cleared by RUN
    instead of ALIVE. A SymbiYosys proof (abc pdr, multiclock) of a miter between the two, with
    the copy's reset loop cut by one step of delay and the inputs held until that loop has
    settled, shows equal outputs in every step as long as CLK_RAW rises only while ALIVE is high,
    which the comparator's NAND ensures. Without that condition the copy makes a RUN runt when the
    CLK_RAW edge that sets the stop flop comes with ALIVE falling, where the built sequencer keeps
    RUN high. The macro never gives that input, so no test case can tell the two apart and none
    was added. The same miter finds the difference to a stop flop cleared only by POR_N, and its
    cover traces reach a stop and a later wake. The miter is not kept in the repository.

Model
-----

The reference-loss delay read from a charging pin
    The first slow parameter set gave a BIAS_OK delay of 7.6 us against an ALIVE delay of
    1.96 us. The measurement took the loss against the IREF pin current, which was still charging
    the pin's 2 pF at the start of the run, so the settled reference was never the baseline. With
    that set the sequencer testbench failed 18 checks, because ALIVE stopped CLK_RAW before the
    warning closed the gate. The delays are now read against the settled reference, and the slow
    set gives 40 ns, as the whole circuit does. The outage in the timing deck was also made long
    enough for ALIVE to fall at slow.

S-node capacitance high at fast
    The ramp run read the S-node capacitance about 3 % high at fast, because M2 turned on during
    the ramp and its channel charge counted as node capacitance. The agreement at fast was then
    2.68 % against 3 %. M2 is now held off in that run, and fast agrees within 0.38 % (model
    bench).

Icarus limits in the model
    Icarus rejected the string-keyed associative array of the first parameter reader, and a
    ``wait`` on a queue's size never woke. The reader now matches names in an if-chain, and the
    testbench polls.

Testbench
---------

Mutations the testbench can't see
    Three changes to the sequencer leave seq_bench passing: dropping ``~gate_open`` from the stop
    condition, using the raw EN in the stop condition, and setting READY from the gate enable. In
    a simulation without delays each behaves exactly as the RTL, so no case tells them apart. The
    exact shutdown check (three more pulses after EN falls with the clock running, RUN low on the
    fourth edge) was added because other mutations passed before it.

Benches
-------

A floating edge counter
    The duty, top and triangle runs stop on a count of clock edges, integrated on a capacitor.
    Without a resistor to ground that node has no DC path, and the transient's operating point
    failed with a singular matrix. A 1 Tohm resistor gives it one.

The run stopped inside its last edge
    With the stop at 3.75 counted edges the duty run at fast ended while the last CLK edge was at
    86 % of the supply, and the clock measurement, which wants 90 %, found one rising edge too few.
    Small positive wiggles of CLK add to the count, so a threshold alone can't place the stop
    after an edge. The stop now reads the count through a 5 ns filter, and the last edge has
    reached the supply by then.

Datasheet
---------

Jitter from the comparator edge
    The first noise estimate divided the noise of E1 − E2 by the slope at the comparator's fast
    crossing and gave 12 ps. That is the jitter of the comparator's edge, not of the period. The
    estimate now takes the noise of E1 − E2 as a share of the turn voltage and the sink-current
    noise as a share of the sink current, weighted over one period, which gives 1.79 ns at tt as
    an upper estimate.

Supply term of the frequency
----------------------------

The supply target of the tempco_supply row (|f(1.98 V) − f(1.62 V)| at most 0.4 % of f at tt) is not met.
With the cascoded mirror and the temperature bleed the core-level design run at TRIM = 8 (bias,
drawn core extracted, triangle buffer and comparator) gives −0.65 %, and the target stays open.
The attempts below are core-level design runs of the same kind.

A cascode on the PTAT device
    A cascode on the PTAT device, its gate biased from a 20 kohm resistor in series with the IREF
    diode, moved the supply term from −0.68 % to −0.47 % at tt. The resistor raised the IREF pin
    by 0.2 V, though, and the bench's PMOS reference source then ran out of compliance at ss,
    1.62 V, −40 C. IREF fell by about a third, the PTAT device's VDS fell to 0.1 V, and f rose by
    2.9 % against 1.8 V. The cascode was taken out.

Where the remaining term comes from
    At tt the term splits into three parts. The PTAT device's drain follows VDD through the
    mirror diode, and its drain-induced barrier lowering gives about −0.24 %. The swing pair gives
    about as much by body effect in the drawn core: M3 and M4 sit on the substrate with their
    common source near VDD − VGS, so their threshold moves with the supply. With their body tied
    to the source in a design run, together with the PTAT cascode above, the whole term was
    −0.26 %. The mirror's residual is about −0.1 %. Without the PTAT cascode, a body tie for the
    swing pair alone would still leave about −0.4 % by this split (not run), so the target is left
    open.

A longer PTAT pair
    The PTAT pair at L = 2 and 4 um with the same W/L gave −0.73 % and −0.62 %. The barrier
    lowering term barely moves with length here, so the pair stays at L = 1 um.

Stimuli timed for the old wake-up
---------------------------------

With the cascoded mirror the bias settles more slowly, because the cascodes add gate capacitance
behind the 500 kohm hold filter, and f(8) was moved down to sit between the corners. The first
clean-clone run with the new bias then gave no value for two benches. The en_return bench needs
four released CLK pulses before EN falls, and at tt the first came near 2.8 us, so EN falling at
4.5 us was too early. The trim_span bench at slow stopped code 8 after 4.4 us with only five
CLK_RAW edges. EN now falls at 5.5 us, and the trim_span stop times are 6.6, 5.4 and 4.4 us for
codes 0, 8 and 15. Core start-up went from 0.54, 0.81 and 0.60 us to 0.92, 1.00 and 0.68 us at
tt, slow and fast, still inside 1.5 us.

A planted fault that stopped the bench
--------------------------------------

The mirror-ratio fault halved the NBT mirror output. With the bleed taking its fixed current
from what was left, the sinks carried less than half of their current, and the model bench's
block run for the turn found no turn of the timing capacitor. The bench stopped with an error,
and sign-off does not count an error as a caught fault. The fault now writes the output at 28 um,
which the model bench still measures (1.38 MHz against the row's 1.5 MHz).

A trimmed part at the slow corner
---------------------------------

The ss part with high R and C runs at 1.545 MHz at code 8 and needs code 15 to come near
2.00 MHz. At code 15 its frequency falls 3.9 % from 27 C to 125 C against 2.2 % at code 8,
because 2·R1·I then approaches the timing device's VGS and M1 leaves saturation before the turn.
The trimmed part misses 3 % at 125 C (trim_drift 4.02 %). A shorter R1 (44 um) took the drop at
code 15 to 2.2 % in a design run, but after re-centring f(8) the top code no longer reached the
aim, the supply term grew to -0.81 % and the corner margins fell to 3.0 %, so R1 stays at 50 um
and the row is listed as open.
