Real-number model
=================

model/soko_model.sv is a SystemVerilog model of the whole macro for chip simulation. The analog
blocks are written as their equations with real numbers, and the sequencer is the RTL itself
(rtl/soko_seq.sv, instance ``seq``), so CLK, READY and the wake-up count behave exactly as the
mapped logic does. The model runs in Icarus Verilog 13 (``iverilog -g2012``) and needs no kit.

Using it
--------

Compile the model together with the sequencer and give it a parameter set:

.. code-block:: sh

   iverilog -g2012 -o chip.vvp /path/to/model/soko_model.sv /path/to/rtl/soko_seq.sv chip_tb.sv
   vvp chip.vvp +soko_params=/path/to/model/params_slow.txt

======== ===== ==================================================================================
Port     Dir   In the model
======== ===== ==================================================================================
EN       in    logic, as on the macro
TRIM     in    logic [3:0], read at every half period, so a change takes effect at the next one
VDD      in    real, volts. Only the power-on reset and the asleep level of TRIP and TRIN use it
IREF     in    real, amperes. Only its presence counts, against the two trip currents
CLK      out   logic, gated by the sequencer
READY    out   logic, from the sequencer
TRIP     out   real, volts
TRIN     out   real, volts
======== ===== ==================================================================================

Three parameter sets are committed, one for each sign-off corner: model/params_tt.txt,
params_slow.txt and params_fast.txt. They are plain ``name value`` lines in SI units, and lines
starting with ``#`` are comments. Without ``+soko_params`` the model reads params_tt.txt from the
folder of its own source, as named on the compile line, so either compile it by an absolute path
or run the simulation from the folder it was compiled in. A missing, unknown or garbled parameter
stops the simulation with a message naming it.

The sets are written by ``make model-params``, which runs the model bench (below) at each corner
and copies its parameters. It needs the kit and takes about six minutes.

How it works
------------

The core is a source-coupled multivibrator. While the off device of the timing pair carries a
share u of its sink current I, the capacitor charges at I(1 − u), and its voltage is

    x(u) = ΔV·tanh(G1·(1 − u)) − m·ln((2 − u)/u)

with the swing ΔV = IL·R, the stage-1 gain G1 = R1·I/m, and m the timing pair's gate-voltage
change per e-fold of current. The tanh is the steering of the swing pair by the stage-1 drains.
The turn comes at the fold of x(u), where the loop gain reaches 1, and the turn voltage V_turn is
x at that share. Each half period is

    T/2 = (C/I)·∫ dx/(1 − u) from −V_turn to V_turn, plus the turn time

with C = C0 plus the S-node capacitance. The slowed ramp before the turn adds about 2m·ln(1.5)
to 2·V_turn, so the plain I/(4·C0·V_turn) would read about 7 % high. The model works the integral
out over ln(u) with Simpson's rule once per trim code. CLK_RAW follows E1 after the comparator
delay, and its first edge after a wake is a rising one, as the preset makes it.

TRIP − TRIN is G·x around the buffer's common mode, a linear ramp of 32 steps a half period
between −G·V_turn and +G·V_turn. It rises while CLK is high. Asleep, or with ALIVE low, both
outputs sit at VDD.

ALIVE rises a bias settling time after RUN and falls after its own delay when RUN falls (sleep)
or, much later, when IREF drops below its trip current, because the core runs on for about a
microsecond on the decaying bias. BIAS_OK follows RUN and IREF in the same way with its own
delays and a higher trip current, so READY drops early on a reference loss as in the circuit. The
wake-up time is therefore the bias settling time, the first half period, four whole periods and
the comparator delay.

Not modelled: the supply and temperature dependence within a run (a parameter set belongs to
its corner), the magnitude of IREF, mismatch and duty-cycle error, the triangle's curvature near
the turns, the first half period after the preset (the model takes it as a settled one), and the
mirror-gate hold that keeps the bias up through a CLK pulse at a reference loss.

Parameters and the model bench
------------------------------

No parameter is a frequency or a period of the whole circuit. Every one comes from block runs at
the corner, made by model/model_bench.tcl through the sign-off netlists (the extracted core where
it is drawn) and measured by tools/model_params.tcl.

====================================== =========================================================
Parameter                              Block run and measurement
====================================== =========================================================
sink_current_0 to sink_current_15      Rest run with both swing nodes held at balance: the
                                       stage-1 drops over R1 at each trim code
swing_resistance, stage1_resistance    The core's own res_high_po devices at 0.18 V
timing_capacitance                     The core's C0 devices, AC at 1 MHz
slope_factor (m)                       Two copies of M1 at I/2 and 3I/2 on copies of the sink
tail_current (IL)                      Rest run: the swing resistors' current less what the held
                                       swing nodes take
node_capacitance                       Ramp run: S2 falls on its sink with M2 held off, C0 less
buffer_gain, buffer_common_mode        Rest run: TRIP − TRIN against S1 − S2 with E2 moved
                                       0.3 V either side of balance
turn_time                              Core block run (bias, core, buffer, comparator, no
                                       sequencer): from the capacitor passing V_turn to the
                                       falling ramp at full slope, less that ramp's own time
comparator_delay, comparator_polarity  Bias and comparator run with the swing nodes stepped
bias_settle_time, warning_rise_time    Same run: ALIVE and BIAS_OK after RUN
alive_delay, warning_delay             Same run: after an abrupt loss of IREF
sleep_delay, sleep_warning_delay       Same run: after RUN falls
alive_trip_current,                    Same run: IREF where each falls on a slow fall
warning_trip_current
por_release_voltage                    soko_por on a 10 us supply ramp
====================================== =========================================================

The bench then runs the model in Icarus at TRIM = 8 and a short whole-circuit transistor run of
its own (4 us, EN at 200 ns), whose CLK_RAW period is read from 1.4 us on. It prints
``freq_error_pct`` (model against transistors), ``freq_mhz``, ``vpp_mv``, ``phase_sign`` and
``wake_us`` of the model, and the transistor frequency and the main parameters beside them. Its
decks run one after the other on one thread each. Run it with
``signoff sim signoff/soko.toml model --corner tt``.

Agreement
---------

The figures below come from the model bench runs made by ``make model-params`` at each corner,
with the cascoded mirror and the temperature bleed in soko_bias.
The transistor frequency is the bench's own whole-circuit run with the extracted core (soko_core
as extracted by Magic), the bias, buffer, comparator and power-on reset from their schematics and
the mapped sequencer. The model_agreement row allows 3 % at every corner, and model_frequency holds
the model's own clock to 1.5 to 2.5 MHz at tt.

====== ============= ================== ============ ========= ========= ========= ==========
Corner Model (MHz)   Transistors (MHz)  Difference   V_turn    Turn time Vpp       Wake-up
====== ============= ================== ============ ========= ========= ========= ==========
tt     1.9147        1.9123             0.124 %      281 mV    7.5 ns    624 mV    2.80 us
slow   1.5486        1.5477             0.055 %      247 mV    7.3 ns    551 mV    3.49 us
fast   2.4208        2.4135             0.300 %      324 mV    7.0 ns    715 mV    2.21 us
====== ============= ================== ============ ========= ========= ========= ==========

Vpp and the wake-up time are the model's own. A bench run took 93 s (tt), 107 s (slow) and
121 s (fast) beside other single-threaded runs. Every set passes model_frequency, the slow one
with the least room (1.5486 MHz against 1.5 MHz).

The period code itself is tested against the closed-form integral without steering,
m·ln(1/(1 − u)² − 1) between the two ends of the ramp, and against an independent sum in x with
steering (tests/test_model_period.tcl). The parameter measurements are tested on signals with
known answers (tests/test_model_params.tcl).

A planted fault, tests/faults/bias_mirror_ratio.patch, writes the NBT mirror output at 28 um
instead of two fingers of 20 um, so I_T is 7 uA. The block runs follow it, and the model's
frequency leaves the 1.5 to 2.5 MHz band of the model_frequency row. On a copy with the patch
applied, the bench at tt gave 1.3767 MHz from the model against 1.3772 MHz from the transistors
(0.04 %), with a stage-1 gain of 2.48 (``signoff sim`` of the model bench, drawn core extracted).
The fault first halved the mirror output. With the bleed taking its fixed current as well, the
sinks then carried less than half, and the block run for the turn found no turn of the timing
capacitor, so the bench stopped with an error rather than failing its row and sign-off did not
count the fault as caught. The milder slip keeps every block run measurable.
