Design review
=============

The plan was read against the specification before any circuit was drawn, once for ordinary
operation, once for limits, errors and mode changes, and once against the budgets. Each finding
below is kept in our own words with the case that breaks the plan, how serious it is, what we
changed, and the bench, row or run that now covers it. A second reading of the revised plan added
five more cases, listed after the first table.

Each result names its run and whether the core in it was the schematic or the extracted layout. A
figure given without a run comes from the clean-clone run of ``.ci/run`` with the present bias, the
cascoded mirror and the temperature bleed in soko_bias included. Its ``signoff run
signoff/soko.toml`` simulates the extracted core in every whole-circuit bench, and a figure is the
worst over the corners of the specification unless a corner is named. In that run the drawn
core's sign-off ends SIGNOFF PASS and the whole macro's SIGNOFF OPEN, with the supply term and a
trimmed part's drift at slow listed as open. A figure marked as the
first cut's comes from the first cut's own run with the core as schematic and was not repeated on
the current design. The design runs named in the tables are core-level runs at TRIM = 8 (bias, drawn
core extracted, triangle buffer and comparator). ``make core-run``, ``make op-table`` and ``make
review-runs`` write doc/core_run.txt, doc/op_table.txt and doc/review_runs.txt, with the core as
schematic.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 16 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - D1
     - The turn starts near u = 0.5, well before the gate swing is reached. With a 0.2 V swing the
       turn sits at 71 % of it when hot, so f is 8 % high at fast and 4 % low at slow, beyond RC.
     - fatal
     - The swing follows m through a mostly PTAT bias and ignores the resistor corner. Swing over m
       of 7 or more, stage-1 gain near 4, f0 taken from a core-only run.
     - core run, freq_corners
     - Swing over m is 7.72 at slow and 6.96 at fast, so fast sits just under 7, and the stage-1
       gain is 3.84 and 3.57, short of 4 (``make op-table`` core runs at code 8, schematic). The
       first cut put the turn at 0.81, 0.81 and 0.78 of the swing at tt, slow and fast (its own
       core run, schematic). The frequency is 1.5476 MHz at the slow corner and 2.4150 MHz at
       the fast corner (design runs). Still open for the corner work: the fast swing ratio and the stage-1
       gain.
   * - D2
     - The slowed ramp end reaches into the central 80 %, and the buffer gain sags when hot, giving
       about 0.36 V at fast.
     - fatal
     - Same swing rule. Buffer gain set by its resistor ratio, tails above the peak signal current,
       the PWM comparator load in every bench, output pole under 3 % of the half period.
     - triangle_amplitude, triangle_linearity
     - 558 mV at slow (least), 0.99 % at tt (worst).
   * - D3
     - At slow S2 bottoms near 0.72 V and a 20 um buffer input leaves 0.03 V for its tail. Wide
       inputs load S1 and S2 with 10 to 30 % of C0.
     - serious
     - M1 and M2 in isolated p-wells with the body at the source, buffer inputs sized for 0.1 V of
       tail headroom, S-node parasitics counted against C0, low-voltage cascodes for the sinks.
     - op table at slow and fast, triangle rows
     - At slow and code 8 the buffer tail keeps 0.125 V of headroom and 0.075 V of saturation
       margin, and S2 carries 135 fF, 4.5 % of C0. The comparator's gain pair keeps 0.064 V at
       slow. At fast M1 and M2 run in triode while they carry the sink current (VDS 0.040 V), and
       the comparator's level-shift pair does the same. Both blocks still work (see Corners and
       margin). ``make op-table``, schematic.
   * - D4
     - The sizing table gave 2.08 MHz for its own values, not 1.93 MHz.
     - serious
     - I is derived from C0, the turn voltage and f0, and f0 comes from the core run.
     - freq_typical, freq_corners, core run
     - 1.9127 MHz at tt and 27 C against the 1.93 MHz aim (design run). The first cut gave
       1.895 MHz in its own top bench and core run (schematic).
   * - D5
     - The balanced state is stable when the loop gain at balance is under about 1.15, which the
       plan gave at fast.
     - serious
     - Loop gain at balance of 4 or more at fast, and start-up from the balanced state as well as
       from the preset.
     - core_startup
     - Loop gain at balance 12.4 at fast and code 8 (``make op-table`` core run, schematic).
       Start 0.92, 1.00 and 0.68 us at tt, slow and fast against 1.5 us.
   * - D6
     - EN falling 0.2 ns before a CLK_RAW edge breaks the gate latch's setup at slow and can give a
       pulse of a few nanoseconds.
     - serious
     - EN passes two CLK_RAW flops, the gate closes only from the synchronised signal in a low
       phase, and RUN falls after the gate has closed.
     - seq_bench cases en_fall_-1.0ns to en_fall_0.5ns, wake_min_pulse
     - The four cases pass on the RTL and on the mapped netlist around the model. The testbench has no delays, so it
       checks the structure, not setup or metastability. wake_min_pulse is 0.4979 at worst (fast).
   * - D7
     - With IREF lost CLK_RAW can park high, the latch stays opaque and EN low never drops RUN. At
       power-up with the latch set the first transitions reach CLK.
     - serious
     - CLK_RAW held low while unbiased or while RUN is low. The asynchronous path acts only while
       ALIVE is low. A power-on reset block clears the sequencer.
     - bias_loss_shutdown, power_up rows, review runs
     - Asleep at the end at tt, the one corner at which the bias-loss fault is run. On a 5 us
       supply ramp with EN high CLK starts on CLK_RAW's fifth edge at all three corners, with no
       partial pulse.
   * - D8
     - A preset that pulls a core node down in sleep draws 60 to 180 uA.
     - serious
     - The preset holds S1 at VDD and draws nothing. Start-up covers that state.
     - sleep_current, core_startup
     - 0.97 nA at tt, the first cut's figure from its own run (schematic), not repeated with the
       bleed.
   * - D9
     - The wake-up budget left out the first-edge latency, 4.83 us in all.
     - minor
     - The preset makes the first CLK_RAW edge a rising one, and the fifth rising edge is released.
     - wake_time, wake_first_period
     - 3.06 us at slow and a first period of 1.000 of the settled one at every corner, the first
       cut's figures from its own run (schematic).
   * - D10
     - IL = Iu(43 - code) spans only 1.54, short of the RC spread at 27 C.
     - minor
     - The first cut's law was (39 - code), a span of 1.63, applied to the sink reference (R1).
       The trim as built now follows (33 + code)/(49 - code) (T1).
     - trimmed_frequency
     - The trim bench at 27 C and 1.8 V leaves the part 0.85 %, 0.11 % and 0.24 % from 2.00 MHz
       at tt, slow and fast (core level, drawn core extracted). The datasheet runs keep codes 9,
       15 and 2 there with the same distances.
   * - D11
     - High RC at 125 C and low RC at -40 C spread f by 1.85 against the band's 1.67.
     - minor
     - None in the circuit. The datasheet gives the untrimmed range, and the trim covers it.
     - crossing runs
     - ``make crossings`` outside CI (doc/crossings.txt, drawn core extracted). Untrimmed at code
       8, 1.417 to 2.620 MHz, and the four crossings where passives go against transistors stay on
       the pending list with their figures.
   * - D12
     - The duty budget left out the stage-2 offset, about 0.26 points for 2 mV.
     - minor
     - Included in the budget.
     - duty_mismatch
     - 90 samples over three corners, 49.28 to 50.66 %.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 14 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - Trimming IL moves the swing with the code. At code 15 on a slow part the triangle falls below
       400 mV and the swing over m below 5.4. At code 0 on a fast part the buffer clips.
     - serious
     - IL is fixed. The trim sits in the common reference of both sinks, 24 fixed units and legs of
       1, 2, 4 and 8 that leave the diode as their bit rises, so I follows 1/(39 - code) and the law
       31/(39 - code) holds.
     - triangle_amplitude_trim_ends, triangle_linearity_trim_ends
     - Least 487 mV (slow, code 0), worst linearity 1.05 % (tt, code 15), the first cut's figures
       from its own run (schematic). The trim has since been rebuilt (T1).
   * - R2
     - A stopped-clock clear driven by raw EN also acts in a normal low phase, so EN falling about
       100 ps before CLK_RAW rises can cut a CLK pulse.
     - serious
     - Normal shutdown goes only through the synchronised EN at a CLK_RAW edge. RUN follows EN
       directly only while ALIVE is low, which needs the bias to be gone.
     - seq_bench sleep and IREF-loss cases, bias_loss_shutdown
     - The seq_bench cases pass (logic_bench, no failure). The bias-loss run reaches sleep at tt,
       the one corner at which it is run.
   * - R3
     - The power-on clear had no source, and standard cells have no power-up state, so stale
       counter and synchroniser states could release early edges on a ramp with EN high.
     - serious
     - soko_por, kit devices only, holds POR_N low until VDD is about 1.2 to 1.5 V and clears the
       run latch, synchroniser, counter, gate and stop flop. The same flops are held clear while RUN
       or ALIVE is low.
     - power_up_release, power_up_glitches, power_up_min_pulse, POR review run
     - Fifth edge at all three corners. With the level detector of T7, POR_N rises at 1.24 V
       (fast) to 1.45 V (slow) on a 10 us ramp and the block draws 0.09 nA at tt.
   * - R4
     - EN returning near the moment RUN falls gives RUN a runt, and whether the gate reopens was not
       defined.
     - serious
     - At the stop decision a high synchronised EN keeps the macro running and reopens the gate.
       Once RUN has fallen a new EN is taken only after ALIVE falls.
     - en_return rows at EN-low widths of 150, 500, 750 and 1500 ns
     - The first whole-circuit run found a 0.7 ns runt at 1500 ns, because ALIVE was forced low by
       RUN. ALIVE now follows the bias through a filter, and RUN stays low about 220 ns before the
       macro wakes again. No runt, whole pulses only, the shortest 0.498 of a period at every
       width. EN now falls at 5.5 us, once four CLK pulses are out with the slower wake-up of the
       present bias.
   * - R5
     - The sign of TRIP - TRIN against CLK was not defined, so model and circuit could disagree
       while every row passed.
     - serious
     - TRIP - TRIN rises while CLK is high. TRIP is the drain of the buffer device whose gate is
       S2.
     - triangle_phase
     - +1 at all three corners, and the model bench gives +1 at all three corners as well.

Review of the first cut
-----------------------

The first cut was then run at points that the sign-off does not carry (trim codes 0 and 15 at the
process corners at 27 C, temperature, supply and IREF at tt, and the crossings), and the revised
plan was read once more. Each case was checked against the landed netlists and RTL. Two of them
were already handled by the built design and are kept as tests.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 14 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - T1
     - The trim reached only -14.4 % and +20.7 % at tt, because f follows the sink current as
       about I^0.71. The nearest code left ss at -9.8 % and ff at +7.9 % from 2.00 MHz.
     - serious
     - The sink reference gained a second, 24-unit reference (NTR) that drives binary steering
       legs. While a bit is low a diode leg adds units to the NBT diode and a steering leg takes
       the same weight out of the NBT mirror, so I followed (33 + code)/(54 - code) with IL fixed.
       With the temperature bleed (U3) the NBT diode has 34 fixed units, and the law is
       (33 + code)/(49 - code). Every leg unit is a single-finger device, because a lone finger
       carries about 10 % less than one inside a multi-finger device when slow.
     - trim_span rows, ``make trim-law``
     - -24.0 % to +30.3 % at tt, monotonic, worst step 4.04 % (ff at 27 C, code 15). The
       nearest code reaches 2.00 MHz within +1.87 % (ss at 27 C, code 15) and +1.63 % (ff at
       27 C, code 2). Core run on the schematic, doc/trim_law.txt. Whole circuit: -23.8 % to
       +30.0 % at tt, -22.9 % to +28.7 % at slow and -23.9 % to +28.3 % at fast.
   * - T2
     - Four error tests of the triangle measurement called it with one argument too few, so Tcl's
       own argument error satisfied ``catch`` whatever the script did.
     - serious
     - The tests call the script as the bench does, and every error test in tests/ now matches
       the message that the script itself prints for that input.
     - tests/test_post_triangle.tcl, tests/test_clock.tcl, tests/test_events.tcl
     - Each error test was run against copies of its script that crash before measuring, and the
       mixed-direction test against a copy that skips the direction check. All of them failed
       there and pass on the real scripts.
   * - T3
     - The plain period I/(4 C0 V_turn) leaves out the slowed ramp before each turn and reads about
       7 % high.
     - serious
     - The model integrates the ramp at I(1 - u) through the turn and adds the S-node capacitance
       and a turn time.
     - model_agreement, tests/test_model_period.tcl
     - The model is within 0.124 %, 0.055 % and 0.300 % of the model bench's own whole-circuit
       run at tt, slow and fast (``make model-params``, drawn core extracted). The period code matches the closed-form integral
       in its unit test.
   * - T4
     - Raising f(8) to reach the trimmed row presses the fast corner and the ff, 1.62 V, 125 C
       crossing.
     - minor
     - f(8) stays near the geometric centre of the corners and the trim reaches further instead.
     - freq_corners, trim_span rows
     - f(8) stays at 1.93 MHz at tt on the schematic core run, and the trim reaches the
       process corners instead (T1). The frequency rows with the extracted core are in the
       README's results table.
   * - T5
     - EN high for 0.8 us, falling before the first CLK_RAW edge. The plan let the stop act only on
       a fall of the synchronised EN, which never rose.
     - checked
     - The stop flop acts on the synchronised level once three edges are counted.
     - en_short rows at EN-high widths of 300 and 800 ns, seq_bench cases en_high_100ns to
       en_high_3000ns
     - In seq_bench RUN falls again after every EN pulse of 0.1 to 3 us (logic_bench, no failure).
       In the whole circuit RUN falls 0.4 ns (300 ns) and 1.43 us (800 ns) after EN, no CLK pulse
       is released, and the supply current returns to 1.17 and 2.82 nA at tt. Since
       the bias hold's filter slows the start by about 0.2 us, ALIVE is not yet high when EN falls
       after 300 ns and RUN follows EN at once. After 800 ns the first CLK_RAW edge has come, so
       that case tests a fall before the release.
   * - T6
     - IREF lost for 3 us with EN high, then back.
     - checked
     - The release count restarts once the warning clears, and ALIVE clears the rest.
     - iref_return_release, iref_return_min_pulse, seq_bench cases iref_loss_running_0 to 3
     - seq_bench counts the wake-up again after each return with READY low meanwhile (no
       failure). In the whole circuit CLK returns on the fifth CLK_RAW edge at tt, slow and fast.
       The shortest CLK pulse of the run is 0.498 (tt), 0.497 (slow) and 0.498 (fast) of the
       period.
   * - T7
     - The power-on reset on a 1 ms ramp, where the sensing node is held only by its coupling
       capacitor.
     - serious
     - The delay node is replaced by a static level detector (two NMOS drops against a chain of
       short PMOS) in a latch that switches it off once POR_N is high, and a collapse clear that
       empties the latch when VDD falls to 0 V. Valid VDD is taken as 1.0 V, because a kit dfrtp_1
       and dlrtn_1 take and hold a reset from 0.8 V at slow and from 0.3 V at fast
       (benches/por_cells.sp, schematic).
     - por_ramp review run at tt, slow and fast, power_up rows, sleep_current
     - POR_N rises at 1.32 V (tt), 1.42 V (slow) and 1.21 V (fast) on the 1 ms ramp and at
       1.35, 1.45 and 1.24 V on the 10 us ramp, the same after a collapse, with one edge a ramp,
       and stays low through 0.3 ms at 0.9 V. The block draws 0.09 nA at tt and 1.3 nA at fast
       after release. In six fixed-seed mismatch runs of the ramp bench (design runs, schematic)
       every release stays within 1.41 to 1.48 V at slow and 1.18 to 1.26 V at fast.
   * - T8
     - Magic's rules carry the p-well over deep n-well capacitance, so an estimate kept in the
       bench would count it twice.
     - minor
     - The core's schematic has lost its p-well and wire estimates. Extraction supplies them.
     - soko_core LVS and extraction, core_frequency
     - The extracted core carries 5.5 fF from each S node to VDD (p-well over deep n-well)
       and about 24 fF to VSS, against the 50 fF and 40 fF estimates that were removed. The
       schematic's deep n-well diode could not match LVS (Magic extracts ps2dn only under the
       photodiode marker) and was removed. The p-well junction leakage is not in the
       whole-circuit runs. The kit's pw2dn diode alone, reverse-biased at an operating point
       (``make pwell-junction``, doc/pwell_junction.txt), leaks at most 40 pA a p-well at fast,
       six parts per million of a sink.
   * - T9
     - Untrimmed at code 8 the crossings miss the band where R and C go against the transistors.
     - checked
     - None in the circuit. The crossings are listed and the README gives the untrimmed range.
     - ``make crossings``
     - Untrimmed at code 8, with the drawn core extracted, freq_corners reads 2.620 MHz at ss,
       1.62 V, −40 C and 2.578 MHz at ss, 1.62 V, 125 C with low R and C, and 1.439 MHz at ff,
       1.98 V, −40 C and 1.417 MHz at ff, 1.98 V, 125 C with high R and C. Listed. Every other
       crossing row is met, including ff, 1.62 V, 125 C with low R and C at 2.436 MHz
       (doc/crossings.txt, with the bias change).
   * - T10
     - IREF removed in 20 ns with EN high cut a CLK pulse to 0.10 of the period, and READY stayed
       high for 1.1 to 2.6 us after the oscillation stopped.
     - serious
     - A mirror of the IREF diode against a resistor pull-up (BIAS_OK in soko_comp) trips near
       45 % of IREF, 17 to 31 ns after the loss. It clears the gate enable and READY at once, and
       the low-phase latch closes the gate. ALIVE stays for a stopped clock. The swing still
       collapsed 70 to 140 ns after the loss and cut a pulse under way when the loss came early in
       a high phase, so soko_bias now holds its mirror gates (behind a 500 kohm filter) while
       BIAS_OK is low and CLK is high, and lets them go once the gate has closed.
     - iref_return rows at every corner, bias_loss_shutdown, seq_bench cases iref_loss_running,
       iref_sag and iref_loss_en_low
     - With the hold, shortest CLK pulse 0.498 (tt), 0.497 (slow) and 0.498 (fast) of the period,
       loss at 6.5 us, and READY falls 0.21 to 0.37 periods from the last CLK edge. Without the
       hold the fast corner gave 0.397. Plain runs at fast with the
       loss stepped over one period in eight steps give at least 0.484 (phase 0.33), against
       0.400 at phase 0.10 without the hold. At tt six phases give at least 0.492 (phase 0.36),
       against 0.382 at phase 0.16 without it, and at slow four phases at least 0.496 (phase 0.22).
       Plain runs, drawn core extracted. BIAS_OK clears the gate enable without an edge, so a
       warning that falls within the latch's aperture at a CLK_RAW rising edge can still leave a
       runt. ``make bias-ok-race`` (doc/bias_ok_race.txt, mapped sequencer alone, schematic of
       the kit cells) bisects the warning's timing against that edge. The outcome goes from no
       pulse to a whole pulse within 9.8 ps at tt and fast and 19.5 ps at slow (at 4.9 ps steps),
       and a warning inside that window gives a partial CLK pulse peaking at 0.39, 0.62 and 0.18
       of VDD. With the warning's timing unrelated to the clock, a loss of IREF leaves such a
       pulse about once in 30,000 at slow (19.5 ps in a 612 ns period). We accept this for a
       fault condition. Retiming the warning to CLK_RAW's falling edge would remove it, but it
       would let the next high phase through after the bias has decayed unheld in the low phase
       before it.

Review of the plan beyond the specification
-------------------------------------------

The built design was then run where the sign-off does not reach (tt at −40, 27 and 125 C, at
1.62 and 1.98 V and at IREF 8 and 12 uA, the process corners at 27 C, and the crossings), and the
plan for the temperature coefficient, the stiffer bias and the spread-spectrum input was read
once more for ordinary operation, limits and mode changes, and the budgets. Unless a row says
otherwise, the results are core-level design runs at TRIM = 8 (bias, drawn core extracted,
triangle buffer and comparator, CLK_RAW frequency), with the cascoded mirror and the temperature
bleed in place.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 14 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - U1
     - IREF at 8 and 12 uA moved f at tt by +1.97 % and −1.33 %, where the plan expected a
       cascoded mirror to hold ±0.5 %. The PTAT cell reads IREF through a logarithm, so I_P moves
       by about a third of the IREF change whatever the mirror's output resistance.
     - serious
     - No circuit change. The IREF term is reported and is not a target. The tempco bench
       measures −0.053 % of f per % of IREF at tt, so a reference of ±3 % gives about ∓0.16 %.
       A self-biased cell with IREF only as its enable would remove it if it is ever needed.
     - tempco bench (prints the term), datasheet
     - +1.30 % at 8 uA and −0.82 % at 12 uA against 10 uA at tt.
   * - U2
     - A fixed spread-spectrum current can't hold a deviation of ±2 points over the corners. I at
       code 8 is 6.3 uA at slow and 10.3 uA at fast, so a current that gives +8 % at fast gives
       about ±12 % at slow, and the code ends widen the ratio to 2.3.
     - fatal
     - The injected current must be proportional to the sink reference (NBT and NTR alike) and cut
       by RUN and BIAS_OK.
     - none yet
     - Not built, listed as open.
   * - U3
     - The planned temperature correction assumed f ∝ I, but f follows I^0.75. At tt f(−40 C)/
       f(125 C) − 1 was +8.5 %, and the planned +350 ppm/K of I/IL would have left +4.0 %.
     - serious
     - A bleed of res_high_po strips from NBT and from NTR to VSS takes about 13 % of each
       reference as a gate-source voltage over a resistor, so I/IL gains a positive coefficient.
       The NTR bleed is exactly twice the NBT bleed.
     - tempco_drift_typical, tempco_drift_corners, tempco_supply
     - Drift +1.496 % at tt, +2.038 % at slow (ss, high R and C) and +0.862 % at fast (ff, low R
       and C), at 1.8 V, inside the windows of +1.2 to +2.0 % at tt and +0.5 to +2.5 % at the
       corners (clean-clone run, tempco bench, core level, drawn core extracted). The supply term
       (f(1.98 V) − f(1.62 V))/f is −0.649 % at tt in the same run, against ±0.4 %. It is unmet
       and listed as open. At tt, against 27 C: −0.42 % at −40 C, +0.04 % at 0 C, −0.74 % at
       85 C and −1.89 % at 125 C.
   * - U4
     - The drift window and a part trimmed to ±3 % don't fit with steps of 3.4 to 3.8 %. A tt part
       trimmed half a step low with +2.5 % of drift sits near −3.9 % at 125 C, because the drift
       bows. A share fixed at NBT would also shrink as 1/I_T at the high codes.
     - serious
     - The drift window is +1.2 to +2.0 % at tt. The bleed share is proportional to the reference
       at every code, because NTR loses the same share as NBT. The production trim aims at the
       middle of the drift band, 2.00 MHz times a centring factor of 1.009 (2.018 MHz).
     - trim_drift
     - At tt the middle of the band lies 0.77 % below the 27 C figure (datasheet runs, tempco).
       A part trimmed at 27 C and 1.8 V lies at most 2.735 % from 2.00 MHz at tt, 4.021 % at slow
       and 1.408 % at fast over −40 to 125 C and 1.62 to 1.98 V, against 3 % (clean-clone run,
       trim_drift bench, core level, drawn core extracted). The slow corner is unmet and listed as
       open. The trimmed part needs the top code there, and at that code it falls furthest when
       hot.
   * - U5
     - The flow was constrained with a 400 ns clock, but CLK_RAW reaches about 3.0 MHz at the fast
       corner at code 15 and about 3.6 MHz at the ss, 1.62 V, −40 C crossing with low R and C,
       and a 12 % spread-spectrum deviation would add to that.
     - minor
     - CLK_RAW and the run latch are constrained at 240 ns, and the asynchronous bounds at a
       quarter period (60 ns).
     - flow_violations, flow_setup_slow and _fast, flow_hold_slow and _fast
     - No violations. Setup slack 58.07 ns (slow) and 59.46 ns (fast), hold slack 0.701 ns and
       0.184 ns (``signoff sim`` of seq_flow at 240 ns).
   * - U6
     - EN back after CLK_RAW's second edge after its fall committed a full sleep: clock 5.56 us
       later (slow).
     - serious
     - Stop also needs the first synchroniser flop low.
     - en_rewake, logic_return_wake
     - 2.56 us, 4.91 us after the third edge (en_rewake, slow).

Corners and margin
------------------

The operating-point table (``make op-table``, doc/op_table.txt, schematic, codes 0, 8 and 15 at
slow and fast) keeps every device that must stay saturated at 50 mV of margin or more. The
triangle buffer's tails keep 62 mV at slow and TRIM = 15 with inputs of 120 um, and the
comparator's gain pair 56 mV there with W = 1.5 um. The bias mirror devices keep at least
133 mV (the NCAS mirror output at slow) and their short cascodes at least 339 mV (the diode's
cascode at fast). Two groups leave saturation. M1 and M2 reach triode while each holds its
source, at fast at every code (down to −0.157 V at TRIM = 15) and at slow at TRIM = 15
(−0.031 V), and at slow and code 8 they keep only 6 mV. As the held device's current falls
before the turn its source then follows its drain, which bends the end of each slope. The
triangle rows show how far, and the worst is 1.795 % at fast and TRIM = 15 with the extracted
core. The comparator's level-shift pair is in triode at fast only while it is fully steered and
passes the whole tail, and duty_mismatch (49.28 to 50.66 % at slow over 30 samples) shows that
the delays still match.

With the bias change the frequency keeps 3.2 % of margin at the slow corner (1.5476 MHz) and 3.5 %
at the fast corner (2.4133 MHz), and f(8) is 1.9123 MHz at tt, 1.1 % below the geometric centre of
1.9326 MHz. The core-level design runs give 1.5476, 1.9127 and 2.4150 MHz, and the model bench's own
whole-circuit runs 1.5477, 1.9123 and 2.4135 MHz (``make model-params``). Changed one at a time from
tt, the passives alone spread the frequency by 1.715, more than the band's 1.667, and the
transistors, temperature and supply pull it back to 1.56 at the specified corners. That spread was
1.44 before the bias change, because the bleed gives I/IL a positive temperature coefficient, so the
cold slow corner and the hot fast corner no longer pull towards the centre as far. The stage-1 gain
at code 0 (2.44 at fast, 2.76 at slow, against 4, ``make op-table``) is out of reach without a
change of topology and stays on the pending list with three attempts.

Changes to the plan
-------------------

Shutdown takes three to four CLK_RAW periods from EN falling, against one to three in the plan,
because EN passes two flops and the gate enable a third before RUN may fall.

The p-well junctions of M1 and M2 appear in the whole-circuit runs only as their extracted
capacitance, because the kit's pw2dn diode stops an ngspice transient. Their leakage was run
alone at an operating point (doc/pwell_junction.txt) and is at most 40 pA at fast.
