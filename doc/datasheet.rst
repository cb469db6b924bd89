SOKO datasheet
==============

SOKO is a 2 MHz relaxation-oscillator hard macro on SKY130 for the clock of a buck converter. It
gives the controller a square clock (CLK) and a symmetric differential triangle (TRIP, TRIN) for
the PWM comparator. It draws only leakage while asleep, and after EN rises it releases its first
clock edge once the core has settled, always as a whole pulse. A 4-bit code trims the frequency
to 2.00 MHz at test.

The core is a source-coupled multivibrator. A MIM timing capacitor C0 sits between the sources of
an NMOS pair and is charged in turn by two matched sinks, and resistor loads set the swing. The
frequency then follows the ratio of the sink current to the load current and the product R·C0,
so it depends on the kit's resistor and capacitor spread much more than on IREF. A degenerated
differential pair turns the two source ramps into the triangle.

.. code-block:: text

               TRIM[3:0]
                  |
    IREF --> soko_bias --NBT, NBF, NCAS--> soko_core --S1, S2--> soko_tri --> TRIP, TRIN
    (10 uA)   PTAT cell,                   timing pair,          degenerated pair
    cut off   mirror bank,                 C0, sinks,
    asleep    trim in the sink reference   swing pair
                  ^                            | E1, E2
                  | RUN                        v
    EN --> soko_seq <---------CLK_RAW------ soko_comp --ALIVE--> soko_seq
             |   ^                          level shift, gain stage, inverters
             |   +--- POR_N --- soko_por
             +--> CLK (latch-based clock gate), READY

The core (soko_core) is drawn, DRC- and LVS-clean, and 127.4 um wide by 138.0 um tall. The other
blocks are schematic, and the sequencer is mapped onto sky130_fd_sc_hd cells.

.. figure:: soko_core_layout.png

   The drawn core (make layout-png): C0 at the top, the sink array in the middle, the loads at
   the bottom.

Where the figures come from
---------------------------

Every figure below names one of these runs. Each run says whether the core is the extracted
layout or the schematic. Only the figures of the model section involve the real-number model.

================= ======================================================================================
Run               What it simulates
================= ======================================================================================
sign-off          ``signoff run signoff/soko.toml`` inside ``make test`` (``.ci/run``) on a clean clone,
                  with the present bias. Whole circuit with the drawn core extracted, the other
                  blocks as schematic and the sequencer as mapped kit cells, at TRIM = 8
datasheet runs    ``make datasheet``. The tempco, trim_drift, triangle and sleep benches of
                  signoff/soko.toml at tt, slow and fast, and at tt the core-level clock deck swept in
                  code, one whole-circuit wake-up run and the noise run. The tempco, trim_drift, code
                  and noise runs are core level (bias, core, triangle buffer and comparator), the
                  others whole circuit, all with the drawn core extracted and the other blocks as
                  schematic. The figures are recorded in doc/datasheet_runs.txt
trim law          ``make trim-law``. Core-level circuit with the core as schematic, all 16 codes at five
                  conditions, recorded in doc/trim_law.txt
crossings         ``make crossings``. Whole circuit, drawn core extracted, at six crossing corners,
                  recorded in doc/crossings.txt
seq_bench         The sequencer's self-checking Icarus testbench (tests/seq_bench) around the
                  real-number model, on the RTL and the mapped netlist
model bench       ``signoff sim signoff/soko.toml model --corner tt|slow|fast``. Block runs for the
                  model's parameters, the model in Icarus, and a whole-circuit run of its own with the
                  drawn core extracted
================= ======================================================================================

The process corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, −40 C, high R and C) and fast
(ff, 1.98 V, 125 C, low R and C). The tempco and trim_drift benches keep each corner's process, R
and C and set their own temperature and supply, so their slow column is ss with high R and C and
their fast column ff with low R and C.

Every run above was made with the present bias, its mirror cascodes and its temperature bleed
included. In the clean-clone run the drawn core's sign-off (``signoff run signoff/soko_core.toml``)
ends SIGNOFF PASS and the whole macro's SIGNOFF OPEN. Every row of the specification is met and the
six planted faults are caught, and the two project rows that miss, tempco_supply and trim_drift,
are listed as open (see Frequency over temperature and supply, and Trimmed part over temperature and
supply).

Pins
----

=========== ========= ===================================================================================
Pin         Direction Function
=========== ========= ===================================================================================
VDD, VSS    supply    1.62 to 1.98 V
EN          in        High runs the macro. Asynchronous, CMOS levels
IREF        in        10 uA sunk from the system reference. The pin is opened while asleep, so it rises to
                      the source's compliance
TRIM[3:0]   in        Static frequency code, set while EN is low. Code 8 is the untrimmed code
CLK         out       Gated clock. Low while asleep and until released, then whole pulses only
READY       out       High from the first released CLK edge until sleep
TRIP, TRIN  out       Differential triangle. TRIP − TRIN rises while CLK is high, and its turning points
                      fall on the CLK edges
=========== ========= ===================================================================================

Operating conditions
--------------------

=================================== ============ ============ ============
Parameter                           Minimum      Typical      Maximum
=================================== ============ ============ ============
Supply VDD (V)                      1.62         1.80         1.98
Temperature (C)                     −40          27           125
Reference current IREF (uA)                      10
=================================== ============ ============ ============

Every whole-circuit bench loads CLK with one sky130_fd_sc_hd__inv_4 and 50 fF, and TRIP and TRIN
each with one transistor of the PWM comparator's input pair (W 4 um, L 0.5 um) and 0.2 pF. IREF
comes from a PMOS mirror (W 4 um, L 2 um) with 2 pF on the pin. The figures below hold for these
loads and this source.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the three process corners and typical is tt. All rows are at
TRIM = 8 unless a code is named, and n.m. marks a corner that no run measures. The rows at 27 C
and 1.8 V, and the rows over temperature and supply, hold each corner's process, R and C.

=============================================================================== ========== ========== ========== ================
Parameter                                                                       Minimum    Typical    Maximum    Run
=============================================================================== ========== ========== ========== ================
Frequency, untrimmed (MHz)                                                      1.548      1.912      2.413      sign-off
Frequency at 27 C and 1.8 V, untrimmed (MHz)                                    1.5453     1.9127     2.4626     datasheet runs
Frequency at 27 C and 1.8 V after trim (MHz)                                    1.9830     1.9830     1.9979     datasheet runs
Trimmed, largest distance from 2.00 MHz (%)                                     1.41       2.73       4.02       datasheet runs
Drift f(−40 C)/f(125 C) − 1 (%)                                                 +0.86      +1.50      +2.04      datasheet runs
Change from 1.62 to 1.98 V at 27 C (%)                                          −0.70      −0.65      −0.59      datasheet runs
Duty cycle, 30 mismatch samples a corner (%)                                    49.28                 50.66      sign-off
Triangle, differential peak-to-peak (mV)                                        558        638        724        datasheet runs
Triangle nonlinearity, 10 to 90 % of each slope's peak-to-peak (%)              0.79       0.99       0.99       datasheet runs
Triangle at TRIM = 0 (mV)                                                       520        589        657        datasheet runs
Triangle at TRIM = 15 (mV)                                                      578        661        755        datasheet runs
Triangle nonlinearity at TRIM = 0, 10 to 90 % of each slope's peak-to-peak (%)  0.42       0.66       0.69       datasheet runs
Triangle nonlinearity at TRIM = 15, 10 to 90 % of each slope's peak-to-peak (%) 1.26       1.37       1.79       datasheet runs
Triangle linear range, within 2 % (%)                                           93.6       93.6       94.3       datasheet runs
Triangle linear range at TRIM = 15 (%)                                          90.4       91.8       92.1       datasheet runs
EN to first released CLK edge (us)                                              2.14       2.75       3.58       sign-off
First period over settled period                                                1.000      1.000      1.000      sign-off
Shortest released pulse over period                                             0.4979     0.4981     0.4985     sign-off
Core start-up from the worst initial state (us)                                 0.68       0.92       1.00       sign-off
Active current, IREF included (uA)                                              n.m.       108.9      n.m.       sign-off
Sleep current, IREF included (nA)                                               0.49       1.14       460        datasheet runs
Period jitter, rms, estimate (ns)                                               n.m.       1.78       n.m.       datasheet runs
=============================================================================== ========== ========== ========== ================

The duty-cycle row gives the lowest and highest of the 90 samples. The sign-off measures the
active current at tt only, where the specification sets its limit. The sleep current's minimum is
the slow corner and its maximum the fast corner. The nonlinearity at TRIM = 8 is largest at tt
(0.99 %) and smallest at fast. The trimmed row gives the largest distance
over −40 to 125 C at 1.8 V and 1.62 to 1.98 V at 27 C, and at ss with high R and C it is beyond
the specification's 3 % (see Trimmed part over temperature and supply).

Frequency
---------

Untrimmed range
~~~~~~~~~~~~~~~

At TRIM = 8 the frequency is 1.912 MHz at tt, 1.548 MHz at slow and 2.413 MHz at fast
(sign-off). That leaves 3.2 % of margin to the band's lower end at slow and 3.5 % to its upper end
at fast. The core-level tempco bench gives 1.9127 MHz at tt, 27 C and 1.8 V (datasheet runs).
The kit lets the resistor and capacitor spread go against the transistors and temperature, and
the crossings show what that does to an untrimmed part. In the table, R and C are nominal unless
named.

============================================ ================ ======================
Crossing (crossings run)                     Frequency (MHz)  Inside 1.5 to 2.5 MHz
============================================ ================ ======================
ss, 1.62 V, −40 C                            1.975            yes
ff, 1.62 V, 125 C, low R and C               2.436            yes
ss, 1.62 V, −40 C, low R and C               2.620            no
ss, 1.62 V, 125 C, low R and C               2.578            no
ff, 1.98 V, −40 C, high R and C              1.439            no
ff, 1.98 V, 125 C, high R and C              1.417            no
============================================ ================ ======================

An untrimmed part therefore runs anywhere from 1.42 to 2.62 MHz. The passives alone spread the
frequency by more than the 1.5 to 2.5 MHz band allows, so no choice of the untrimmed centre
meets the band at every crossing, and every part is trimmed at test.

Frequency over temperature and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The frequency follows the ratio of the sink current I to the load current IL and the product
R·C0. The load resistors are res_high_po, whose value rises by about 500 ppm/K, so with a flat
I/IL the frequency would fall by about as much. The bias therefore gives I/IL a small positive
coefficient of its own. A string of res_high_po strips from NBT to VSS draws off a little over a
tenth of the sink reference at tt. The current in the strips is the reference device's
gate-source voltage over their resistance, which falls by about 1600 ppm/K, so the sinks keep a
growing share of their reference as the part warms up. The steering reference NTR loses the same
share through a string exactly twice as long, so the trim legs keep their weight and every code
gets the same correction. Both nodes are pulled to VSS while asleep, and the strips then draw
nothing.

The PMOS mirror has a cascode on every device. Each mirror device (L = 0.5 um) has a short device
(L = 0.15 um) on the same gate in series with it, the mirror diode included. The short device's
threshold is lower, so the pair stays in saturation with about 0.2 V across the mirror device at
1.62 V and −40 C at the slow corner, where a stacked cascode would need about 2.0 V.

At TRIM = 8 the runs give the following (datasheet runs, tempco, core level, drawn core extracted,
the neighbours as schematic). The change is from the same corner's frequency at 27 C, 1.8 V and
10 uA.

================== ========== ======== ================= ======== ================= ========
Point              tt (MHz)   Change   ss, high R and C  Change   ff, low R and C   Change
                                       (MHz)                      (MHz)
================== ========== ======== ================= ======== ================= ========
−40 C              1.9046     −0.42 %  1.5417            −0.23 %  2.4446            −0.73 %
0 C                1.9134     +0.04 %  1.5459            +0.04 %  2.4600            −0.11 %
27 C               1.9127     0        1.5453            0        2.4626            0
85 C               1.8986     −0.74 %  1.5294            −1.03 %  2.4489            −0.56 %
125 C              1.8765     −1.89 %  1.5109            −2.23 %  2.4237            −1.58 %
1.62 V, 27 C       1.9194     +0.35 %  1.5504            +0.33 %  2.4721            +0.39 %
1.98 V, 27 C       1.9070     −0.30 %  1.5414            −0.25 %  2.4547            −0.32 %
IREF 8 uA, 27 C    1.9376     +1.30 %  1.5618            +1.07 %  2.5020            +1.60 %
IREF 12 uA, 27 C   1.8971     −0.82 %  1.5346            −0.69 %  2.4378            −1.01 %
================== ========== ======== ================= ======== ================= ========

The drift f(−40 C)/f(125 C) − 1 is +1.50 % at tt, +2.04 % at ss with high R and C and +0.86 % at
ff with low R and C. The frequency is flattest between 0 and 27 C and falls faster on the hot
side, so most of the drift lies above 85 C.

From 1.62 to 1.98 V the frequency falls by 0.65 % of f at tt (0.59 % at ss, 0.70 % at ff). The
design targets 0.4 % at tt (tempco_supply row), so it is not met, and it is listed as open. The
design notes (section Supply term of the frequency) trace the remaining term to the PTAT device
and the swing pair in the core.

A higher IREF lowers the frequency. From 8 to 12 uA the frequency falls by 2.12 % of f at tt
(1.76 % at ss, 2.61 % at ff), about −0.05 % per % of IREF, so a reference that is 3 % off moves the
frequency by about 0.16 % (0.2 % at ff). This figure is printed for the system designer and is
not a target.

.. figure:: datasheet_freq_temp.png

   Frequency against temperature at 1.8 V, TRIM = 8, at the three process corners (datasheet
   runs, tempco, core level, drawn core extracted).

Trim
----

Trim law
~~~~~~~~

The trim sits in the common reference of both sinks, so the code moves the sink current and not
the load current. The law is measured, not taken from the formula. The production test uses the tt
column of the trim law, f(code)/f(8), which is also in tools/trim_law_tt.txt. The datasheet runs
repeat the tt column with the drawn core extracted, and every ratio agrees with the schematic law
within 0.3 %.

====== ============= ============== ============= ================ ================
Code   f/f(8), law   tt, schematic  tt, extracted ss, 27 C, 1.8 V  ff, 27 C, 1.8 V
                     (MHz)          (MHz)         high R and C     low R and C
                                                  (MHz)            (MHz)
====== ============= ============== ============= ================ ================
0      0.7598        1.4818         1.4561        1.2033           1.9041
1      0.7849        1.5308         1.5043        1.2423           1.9665
2      0.8114        1.5823         1.5541        1.2833           2.0325
3      0.8391        1.6364         1.6069        1.3261           2.1027
4      0.8683        1.6934         1.6626        1.3711           2.1765
5      0.8989        1.7530         1.7208        1.4182           2.2539
6      0.9309        1.8155         1.7814        1.4675           2.3354
7      0.9644        1.8809         1.8453        1.5191           2.4216
8      1.0000        1.9502         1.9125        1.5731           2.5125
9      1.0369        2.0221         1.9830        1.6300           2.6075
10     1.0756        2.0976         2.0571        1.6895           2.7085
11     1.1166        2.1775         2.1353        1.7523           2.8136
12     1.1597        2.2617         2.2185        1.8185           2.9240
13     1.2054        2.3507         2.3035        1.8874           3.0403
14     1.2531        2.4438         2.3937        1.9607           3.1628
15     1.3034        2.5420         2.4882        2.0374           3.2907
====== ============= ============== ============= ================ ================

The law, the tt schematic column and the two 27 C columns come from the trim law run (core as
schematic), and the tt extracted column from the datasheet runs. The span is −24.0 % to +30.3 %
at tt, and each step is 3.3 % to 4.0 % (3.2 % to 4.0 % over all five conditions of the trim law
run). With the drawn core extracted the span at tt is −23.9 % to +30.1 %. The whole circuit at the
three corners gives −23.8 % to +30.0 % at tt, −22.9 % to +28.7 % at slow and −23.9 % to +28.3 % at
fast (trim_span rows, sign-off).

Because no step is wider than 4.0 %, the nearest code always lies within about 2 % of the aim,
provided the part can reach it. By the tt law, a part reaches 2.00 MHz ±3 % if its f(8) lies
between 1.94/1.3034 = 1.488 MHz and 2.06/0.7598 = 2.711 MHz. The ss corner at 27 C and 1.8 V with
high R and C sits at 1.5453 MHz with the core extracted (datasheet runs, tempco), so it needs
code 15, the last one.

.. figure:: datasheet_freq_code.png

   Frequency against code at 27 C and 1.8 V. The tt curve is from the datasheet runs (drawn core
   extracted), the ss and ff curves from the trim law run (core as schematic). The dashed lines
   are 2.00 MHz ±3 %.

Trim procedure
~~~~~~~~~~~~~~

A trimmed part drifts mostly downward from its 27 C frequency (see the table above), so the trim
aims a little above 2.00 MHz, near the middle of the band that −40 and 125 C and 1.62 and 1.98 V
span. At TRIM = 8 the middle of that band lies 0.77 % below the 27 C frequency at tt, 0.95 % at
ss with high R and C and 0.60 % at ff with low R and C (datasheet runs, tempco). The production
test aims at 2.00 MHz times 1.009, that is 2.018 MHz. It trims each part at 27 C and 1.8 V as
follows:

1. Hold EN low, set TRIM = 8, raise EN and measure f(8) on CLK once READY is high.
2. Multiply f(8) by each ratio of the law and take the code whose product lies nearest 2.018 MHz.
   On a tie the lower code wins.
3. Measure the frequency at that code and at its neighbours (one neighbour at codes 0 and 15),
   changing TRIM only while EN is low.
4. Keep the measured code nearest 2.018 MHz and store it for the application.

Step 3 covers a part whose own law differs slightly from the table, since the neighbours are
measured rather than predicted. The trim_drift bench runs exactly this procedure on the core-level
circuit, then keeps the code and moves the temperature and supply. It measures CLK_RAW, which
carries the same period as CLK once it is released.

Trimmed part over temperature and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the change from 2.00 MHz of a part trimmed at 27 C and 1.8 V (datasheet runs,
trim_drift, core level, drawn core extracted). The temperature points are at 1.8 V and the supply
points at 27 C.

================= ====== ============ ======== ======== ======== ======== ========
Corner            Code   27 C, 1.8 V  −40 C    125 C    1.62 V   1.98 V   Largest
                         (MHz)
================= ====== ============ ======== ======== ======== ======== ========
tt                9      1.9830       −1.27 %  −2.73 %  −0.51 %  −1.12 %  2.73 %
ss, high R and C  15     1.9979       −0.52 %  −4.02 %  +0.10 %  −0.29 %  4.02 %
ff, low R and C   2      1.9953       −1.00 %  −1.41 %  +0.53 %  −0.85 %  1.41 %
================= ====== ============ ======== ======== ======== ======== ========

At 27 C and 1.8 V every corner lies within 0.85 % of 2.00 MHz, and the trim bench of the
sign-off gives the same distances there (0.85 % at tt, 0.11 % at slow and 0.24 % at fast). Over
temperature and supply the trimmed part stays within the specification's ±3 % at tt and ff, but
not at ss with high R and C, where it falls 4.02 % below 2.00 MHz at 125 C. This is listed as
open. Two things add up at that corner. Its f(8) is the lowest, so it needs code 15, the last
code, and reaches only 1.998 MHz instead of the aim. The drift also grows with the code. At ss, f(−40 C)/f(125 C) − 1 is +2.04 % at
code 8 and +3.65 % at code 15, and at ff it is +0.86 % at code 8 and +0.42 % at code 2.

.. figure:: datasheet_trim_drift.png

   Change from 2.00 MHz of a part trimmed at 27 C and 1.8 V, over temperature at 1.8 V and over
   the supply at 27 C, at the three process corners (datasheet runs, trim_drift, core level,
   drawn core extracted). The dashed lines are ±3 %.

Clock and triangle
------------------

The clock's duty cycle stays between 49.28 % and 50.66 % over 30 fixed-seed mismatch samples at
each of the three corners (sign-off, untrimmed). At TRIM = 8 the triangle's differential
peak-to-peak is 558 mV at slow, 638 mV at tt and 724 mV at fast, and no less than 520 mV at any
code end. Its nonlinearity over the central 80 % of each slope is at most 1.79 %, at fast with
TRIM = 15 (datasheet runs, triangle, whole circuit, drawn core extracted). That window lies
between 10 % and 90 % of each slope's own peak-to-peak, in voltage; over the middle 80 % of each
slope's duration (a duty range of 10 to 90 %) the deviation is larger and exceeds 2 % at
TRIM = 15. TRIP − TRIN rises while
CLK is high, so the PWM comparator sees a rising ramp in the high phase at every corner.

Each slope slows down as it nears its turn, so the modulator's gain holds over most of the
triangle but not all of it. The linear range below is the share of the peak-to-peak, taken
around the middle of a slope, over which TRIP − TRIN stays within 2 % of the peak-to-peak of the
straight line fitted over the central 80 % of that slope. The table gives the narrowest slope of
each run (datasheet runs, triangle, whole circuit, drawn core extracted). At tt and TRIM = 8, for
example, the 638 mV triangle follows its line within about 13 mV over some 597 mV, and a
comparator threshold inside that span sees a constant gain.

=========== ============ ============ ============
Code        slow (%)     tt (%)       fast (%)
=========== ============ ============ ============
TRIM = 0    96.0         96.2         97.3
TRIM = 8    93.7         93.6         94.3
TRIM = 15   92.1         91.8         90.4
=========== ============ ============ ============

The range is printed by the triangle measurement and has no limit of its own.

.. figure:: datasheet_triangle.png

   TRIP − TRIN and CLK at tt, TRIM = 8 (datasheet runs, whole circuit, drawn core extracted).

Wake-up and sleep
-----------------

EN rising raises RUN at once. The bias and core start, and the clock gate releases CLK on the
fifth rising edge of the internal clock CLK_RAW after RUN, in a low phase, so the first pulse is
whole. READY rises with the first released edge. EN to the first released edge takes 2.75 us at
tt, 3.58 us at slow and 2.14 us at fast, the first period is within 0.1 % of the settled one and
the shortest released pulse is 0.4979 of a period, at fast (sign-off).

.. figure:: datasheet_wakeup.png

   Wake-up from EN at tt, TRIM = 8 (datasheet runs, whole circuit, drawn core extracted). EN rises
   at 0.2 us and the first CLK edge follows at about 2.95 us.

When EN falls, the gate closes in a low phase and RUN falls three to four CLK periods later
(seq_bench), at the fourth CLK_RAW rising edge after the fall. EN may return at any time. If it
returns before the third rising edge after its fall, the macro keeps running: the pulses already
on their way still come, CLK then misses as many pulses as edges saw EN low, and the clock
resumes. If it returns later, the stop is already taken, RUN falls, and a full wake-up follows
once the bias has gone. With EN back 30 ns after the second and after the third edge, the clock
that stays begins 2.06 and 3.29 us after the return at tt, 2.56 and 4.91 us at slow and 1.63 and
2.53 us at fast, its first period equals the settled one and the shortest pulse is 0.4979 of a
period (sign-off). The return just after the third edge is the slowest, and at slow it keeps only
0.09 us of the 5 us allowed for a wake-up. Over 144 returns at three phases and 1/8 to 6 periods
the sequencer testbench gives at most 3.51, 4.50 and 2.74 us with the model's tt, slow and fast
parameter sets (seq_bench). That is less than the circuit at slow: after a short sleep the
circuit's core already runs when ALIVE rises, so ALIVE's rise makes the first CLK_RAW edge, which
the release count misses, while the model starts its core only at ALIVE. A short EN pulse of 300 or 800 ns still ends in sleep, with RUN low at most 1.43 us
after EN falls, no CLK pulse released and the sleep current back at 2.82 nA or less at tt
(sign-off). A supply ramp with EN held high releases CLK on the fifth CLK_RAW edge at every
corner, with no partial pulse (sign-off).

If IREF is lost while running, the reference warning closes the gate in a low phase, so CLK ends
on a whole pulse (shortest 0.497 of a period, at slow) and READY falls within 0.37 of a period of
the last edge. When IREF returns, CLK comes back on the fifth CLK_RAW edge at every corner with no
partial pulse (sign-off). If IREF is lost and EN then falls, RUN, CLK and READY all end low
(sign-off, tt only).

Current
-------

The macro draws 108.9 uA at tt with IREF included (sign-off), against 150 uA allowed at tt. The
sign-off does not measure it at slow and fast. At the crossings the active current ranges from
94.0 to 133.8 uA (crossings run). Asleep it draws 0.49 nA at slow, 1.14 nA at tt and 460 nA at
fast (datasheet runs, sleep, whole circuit, drawn core extracted), against 200 nA at tt and 2 uA
at fast. The sleep current is leakage, so it
follows the temperature and the process and is highest at fast.

Period jitter
-------------

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the jitter
is an estimate from .noise (noise run of the datasheet runs, core level, drawn core extracted, tt).
The run holds S1 and S2 at their mid-ramp voltages and computes two noise spectra, that of
E1 − E2 as a share of the capacitor's turning voltage (0.289 V) and that of the ramping sink's
current as a share of its value (7.31 uA). It also computes their sum, because the bias noise
moves both together and partly cancels. Each share is weighted by how it reaches one period: the
threshold is sampled at the three turns that bound a period, and the current is averaged over it.
Noise from 100 kHz to 1 GHz is counted, and slower noise is left out as frequency wander. The
run writes the three spectra, and tools/jitter.tcl weights and integrates them.

The estimate is 0.34 % of the period, 1.78 ns rms, at tt. The threshold alone would give 0.39 %
and the sink current alone 0.16 %. Most of the threshold noise lies below a few MHz, where the
threshold and sink spectra are strongly correlated, so it comes from the bias that sets both
currents.

Note that E1 − E2 at mid-ramp only stands in for the turning threshold, and it follows the bias
more closely than the threshold does. The noise run checks this on a slow change. The same shares
predict −0.19 % of frequency per % of IREF, while the tempco run measures −0.05 % (8 to 12 uA at
tt), so the bias part of the estimate is probably three to four times too large. We therefore read
1.78 ns as an upper estimate, good to its order of magnitude, and not as a specified figure. It
has not been compared with a transient run with injected noise.

Model for chip simulation
-------------------------

A real-number SystemVerilog model, soko_model in model/soko_model.sv, stands for the macro in
chip simulation. It contains the RTL sequencer and computes each half period from the core's
ramp arithmetic, with its parameters read at time 0 from a name and value file per corner.

.. code-block:: systemverilog

   module soko_model (
       input  logic       EN,
       input  logic [3:0] TRIM,
       input  real        VDD,    // volts
       input  real        IREF,   // amperes, 10e-6 nominal
       output logic       CLK,
       output logic       READY,
       output real        TRIP,   // volts
       output real        TRIN
   );

The corner is chosen at run time with ``+soko_params=model/params_<corner>.txt``, and without it
the model reads the tt set. Compile it with the sequencer (``iverilog -g2012 model/soko_model.sv
rtl/soko_seq.sv`` and the chip's own files). The parameter sets come from block runs at each
corner (``make model-params``), never from a frequency of the whole circuit. At TRIM = 8 the
model's frequency is within 0.124 %, 0.055 % and 0.300 % of the model bench's own whole-circuit
run at tt, slow and fast (sign-off, drawn core extracted), against 3 % allowed. The model's own
frequency at tt is 1.9147 MHz, inside the band of 1.5 to 2.5 MHz (sign-off). The model does not
follow supply or temperature within a run, mismatch, or the triangle's curvature near the turns.
doc/model.rst describes its parameters and limits.
