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
layout or the schematic. Only the model section's agreement figures involve the real-number model.

================= ======================================================================================
Run               What it simulates
================= ======================================================================================
sign-off          ``signoff run signoff/soko.toml`` inside ``make test`` on a clean clone, the run behind
                  the README's results. Whole circuit with the drawn core extracted, the other blocks
                  as schematic and the sequencer as mapped kit cells, at TRIM = 8
trim bench        ``signoff sim signoff/soko.toml trim --corner tt|slow|fast``, at 27 C and 1.8 V. Bias,
                  core, triangle buffer and comparator with the drawn core extracted
datasheet runs    ``make datasheet`` at tt. The same core-level circuit, drawn core extracted, swept in
                  temperature, supply, IREF and code, plus one whole-circuit wake-up run and the noise
                  run. The figures are recorded in doc/datasheet_runs.txt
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
(ff, 1.98 V, 125 C, low R and C).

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
TRIM = 8 unless a code is named, and n.m. marks a corner not yet measured.

================================================= ========== ========== ========== ================
Parameter                                         Minimum    Typical    Maximum    Run
================================================= ========== ========== ========== ================
Frequency, untrimmed (MHz)                        1.634      1.938      2.354      sign-off
Frequency at 27 C and 1.8 V after trim (MHz)      2.0038     2.0077     2.0218     trim bench
Duty cycle, 30 mismatch samples a corner (%)      49.26                 50.79      sign-off
Triangle, differential peak-to-peak (mV)          557        662        780        sign-off
Triangle nonlinearity, central 80 % (%)           0.66       0.98       1.05       sign-off
Triangle at TRIM = 0 (mV)                         524        618        717        sign-off
Triangle at TRIM = 15 (mV)                        574        683        811        sign-off
Triangle nonlinearity at TRIM = 0 (%)             0.50       0.66       0.76       sign-off
Triangle nonlinearity at TRIM = 15 (%)            1.33       1.33       1.73       sign-off
EN to first released CLK edge (us)                2.09       2.60       3.26       sign-off
First period over settled period                  1.000      1.000      1.000      sign-off
Shortest released pulse over period               0.498      0.498      0.498      sign-off
Core start-up from the worst initial state (us)   0.54       0.54       0.81       sign-off
Active current, IREF included (uA)                88.9       111.3      145.2      sign-off
Sleep current, IREF included (nA)                 n.m.       1.14       458        sign-off
Period jitter, rms, estimate (ns)                 n.m.       1.79       n.m.       datasheet runs
================================================= ========== ========== ========== ================

The duty-cycle row gives the lowest and highest of the 90 samples. The sleep current's maximum is
the fast corner, and the sleep current has not been run at slow. The active current's
maximum is the fast corner.

Frequency
---------

Untrimmed range
~~~~~~~~~~~~~~~

At TRIM = 8 the frequency is 1.938 MHz at tt, 1.634 MHz at slow and 2.354 MHz at fast (sign-off).
The kit lets the resistor and capacitor spread go against the transistors and temperature, and
the crossings show what that does to an untrimmed part. In the table, R and C are nominal unless
named.

============================================ ================ ======================
Crossing (crossings run)                     Frequency (MHz)  Inside 1.5 to 2.5 MHz
============================================ ================ ======================
ss, 1.62 V, −40 C                            2.097            yes
ff, 1.62 V, 125 C, low R and C               2.394            yes
ss, 1.62 V, −40 C, low R and C               2.804            no
ss, 1.62 V, 125 C, low R and C               2.566            no
ff, 1.98 V, −40 C, high R and C              1.478            no
ff, 1.98 V, 125 C, high R and C              1.371            no
============================================ ================ ======================

An untrimmed part therefore runs anywhere from 1.37 to 2.80 MHz. The passives alone spread the
frequency by more than the 1.5 to 2.5 MHz band allows, so no choice of the untrimmed centre
meets the band at every crossing, and every part is trimmed at test.

Temperature, supply and IREF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt and TRIM = 8 (datasheet runs, core level, drawn core extracted):

==================== ============ ============
Point                f (MHz)      Change
==================== ============ ============
−40 C                1.9938       +2.86 %
0 C                  1.9627       +1.26 %
27 C                 1.9383       0
85 C                 1.8828       −2.86 %
125 C                1.8379       −5.18 %
1.62 V               1.9553       +0.88 %
1.98 V               1.9241       −0.73 %
IREF 9 uA            1.9554       +0.88 %
IREF 11 uA           1.9244       −0.72 %
==================== ============ ============

That is −487 ppm/K from −40 to 125 C, close to the temperature coefficient of res_high_po, −4.5 %/V
over the supply range and −0.08 % per % of IREF. The supply and IREF terms have one cause. A higher
IREF, or a higher supply on the PMOS mirror, which has no cascode, raises the sink and load
currents together. Their ratio holds, but the capacitor's turning voltage moves with the stage-1
gain, so the frequency falls slightly as the bias rises.

.. figure:: datasheet_freq_temp.png

   Frequency against temperature at tt, 1.8 V, TRIM = 8 (datasheet runs, core level, drawn core
   extracted).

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
0      0.7616        1.5051         1.4786        1.2268           1.9259
1      0.7872        1.5557         1.5280        1.2668           1.9911
2      0.8137        1.6082         1.5795        1.3084           2.0599
3      0.8417        1.6634         1.6331        1.3519           2.1315
4      0.8708        1.7209         1.6895        1.3971           2.2064
5      0.9011        1.7808         1.7476        1.4443           2.2850
6      0.9326        1.8431         1.8083        1.4935           2.3674
7      0.9657        1.9086         1.8720        1.5447           2.4535
8      1.0000        1.9763         1.9383        1.5980           2.5438
9      1.0357        2.0469         2.0077        1.6536           2.6378
10     1.0732        2.1210         2.0807        1.7120           2.7361
11     1.1128        2.1992         2.1568        1.7728           2.8388
12     1.1538        2.2802         2.2354        1.8358           2.9463
13     1.1968        2.3652         2.3173        1.9019           3.0572
14     1.2415        2.4536         2.4021        1.9719           3.1732
15     1.2885        2.5465         2.4921        2.0446           3.2959
====== ============= ============== ============= ================ ================

The law, the tt schematic column and the two 27 C columns come from the trim law run (core as
schematic), and the tt extracted column from the datasheet runs. The span is −23.8 % to +28.9 %
at tt, and each step is 3.4 % to 3.8 % (3.1 % to 3.9 % over all five conditions of the trim law
run). The whole circuit at the three corners gives −23.7 % to +28.5 % at tt, −22.6 % to +27.0 % at
slow and −23.9 % to +26.8 % at fast (sign-off, trim_span row).

Because no step is wider than 3.9 %, the nearest code always lies within about 2 % of 2.00 MHz,
provided the part can reach it. By the tt law, a part reaches 2.00 MHz ±3 % if its f(8) lies
between 1.94/1.2885 = 1.506 MHz and 2.06/0.7616 = 2.705 MHz. The ss corner at 27 C and 1.8 V with
high R and C sits at 1.570 MHz with the core extracted, so it needs code 15, the last one.

.. figure:: datasheet_freq_code.png

   Frequency against code at 27 C and 1.8 V. The tt curve is from the datasheet runs (drawn core
   extracted), the ss and ff curves from the trim law run (core as schematic). The dashed lines
   are 2.00 MHz ±3 %.

Trim procedure
~~~~~~~~~~~~~~

A production test trims each part at 27 C and 1.8 V as follows:

1. Hold EN low, set TRIM = 8, raise EN and measure f(8) on CLK once READY is high.
2. Multiply f(8) by each ratio of the law and take the code whose product lies nearest 2.00 MHz.
   On a tie the lower code wins.
3. Measure the frequency at that code and at its neighbours (one neighbour at codes 0 and 15),
   changing TRIM only while EN is low.
4. Keep the measured code nearest 2.00 MHz and store it for the application.

Step 3 covers a part whose own law differs slightly from the table, since the neighbours are
measured rather than predicted. The trim bench runs exactly this procedure on the core-level
circuit. It measures CLK_RAW, which carries the same period as CLK once it is released.

=========== ============ ========== ============ ========== ============
Corner      f(8) (MHz)   Law code   Measured     Kept code  f (MHz), error
=========== ============ ========== ============ ========== ============
tt          1.9383       9          8, 9, 10     9          2.0077, +0.38 %
ss, high RC 1.5696       15         8, 14, 15    15         2.0038, +0.19 %
ff, low RC  2.4926       2          8, 1, 2, 3   2          2.0218, +1.09 %
=========== ============ ========== ============ ========== ============

All three corners meet the specification's ±3 % after trim (trim bench, drawn core extracted).
The trim holds at 27 C and 1.8 V only. Away from that point a trimmed part moves as the tt sweeps
above show, by about +2.9 % at −40 C, −5.2 % at 125 C and under 1 % over the supply range. A
trimmed part at the other process corners and temperatures has not been simulated yet.

Clock and triangle
------------------

The clock's duty cycle stays between 49.26 % and 50.79 % over 30 fixed-seed mismatch samples at
each of the three corners (sign-off, untrimmed). The triangle's differential peak-to-peak is 557 to
780 mV at TRIM = 8 and no less than 524 mV at any code end, and its nonlinearity over the central
80 % of each slope is at most 1.73 %, at fast with TRIM = 15 (sign-off). TRIP − TRIN rises while
CLK is high, so the PWM comparator sees a rising ramp in the high phase at every corner.

.. figure:: datasheet_triangle.png

   TRIP − TRIN and CLK at tt, TRIM = 8 (datasheet runs, whole circuit, drawn core extracted).

Wake-up and sleep
-----------------

EN rising raises RUN at once. The bias and core start, and the clock gate releases CLK on the
fifth rising edge of the internal clock CLK_RAW after RUN, in a low phase, so the first pulse is
whole. READY rises with the first released edge. EN to the first released edge takes 2.60 us at
tt, 3.26 us at slow and 2.09 us at fast, the first period is within 0.1 % of the settled one and
no released pulse is shorter than 0.498 of a period (sign-off).

.. figure:: datasheet_wakeup.png

   Wake-up from EN at tt, TRIM = 8 (datasheet runs, whole circuit, drawn core extracted). EN rises
   at 0.2 us and the first CLK edge follows at 2.8 us.

When EN falls, the gate closes in a low phase and RUN falls three to four CLK periods later
(seq_bench). A short EN pulse of 300 or 800 ns still ends in sleep, with RUN low at most
1.28 us after EN falls and the sleep current back at 2.74 nA or less (sign-off). A supply ramp
with EN held high releases CLK on the fifth CLK_RAW edge at every corner (sign-off).

If IREF is lost while running, the reference warning closes the gate in a low phase, so CLK ends
on a whole pulse (shortest 0.497 of a period) and READY falls within 0.49 of a period of the last
edge. When IREF returns, CLK comes back on the fifth CLK_RAW edge (sign-off).

Current
-------

The macro draws 111.3 uA at tt with IREF included (sign-off), against 150 uA allowed at tt, and
88.9 uA at slow and 145.2 uA at fast (sign-off). At the
crossings the active current ranges from 96.6 to 136.3 uA (crossings run). Asleep it draws
1.14 nA at tt and 458 nA at fast (sign-off), against 200 nA and 2 uA.

Period jitter
-------------

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the jitter
is an estimate from .noise (noise run of the datasheet runs, core level, drawn core extracted, tt).
The run holds S1 and S2 at their mid-ramp voltages and computes two noise spectra, that of
E1 − E2 as a share of the capacitor's turning voltage (0.299 V) and that of the ramping sink's
current as a share of its value (7.69 uA). It also computes their sum, because the bias noise
moves both together and partly cancels. Each share is weighted by how it reaches one period: the
threshold is sampled at the three turns that bound a period, and the current is averaged over it.
Noise from 100 kHz to 1 GHz is counted, and slower noise is left out as frequency wander. The
run writes the three spectra, and tools/jitter.tcl weights and integrates them.

The estimate is 0.35 % of the period, 1.79 ns rms, at tt. The threshold alone would give 0.40 %
and the sink current alone 0.15 %. Most of the threshold noise lies below a few MHz, where the
threshold and sink spectra are strongly correlated, so it comes from the bias that sets both
currents.

Note that E1 − E2 at mid-ramp only stands in for the turning threshold, and it follows the bias
more closely than the threshold does. The noise run checks this on a slow change. The same shares
predict −0.23 % of frequency per % of IREF, while the IREF sweep above measures −0.08 %, so the
bias part of the estimate is probably about three times too large. We therefore read 1.79 ns as
an upper estimate, good to its order of magnitude, and not as a specified figure. It has not been compared
with a transient run with injected noise.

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
model's frequency is within 0.21 %, 0.08 % and 0.38 % of the model bench's own whole-circuit run
at tt, slow and fast (drawn core extracted), against 3 % allowed. The model does not follow
supply or temperature within a run, mismatch, or the triangle's curvature near the turns.
doc/model.rst describes its parameters and limits.
