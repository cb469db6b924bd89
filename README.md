# SOKO

SOKO is a 2 MHz relaxation-oscillator hard macro on SKY130 for a buck converter. It gives the
controller a square clock and a symmetric differential triangle for the PWM comparator, draws
leakage only while asleep, and releases its first clock edge only after the core has settled. The
core is a source-coupled multivibrator. A floating MIM timing capacitor sits between the sources
of an NMOS pair and is charged in turn by two matched sinks, and resistor loads set the swing. The
frequency then follows the ratio of the sink current to the load current and the product R·C0,
not the current itself. A degenerated differential pair turns the two source ramps into the
triangle. The whole macro is built at transistor level. The core is drawn and extracted, the
other blocks are schematic, and the sequencer is mapped onto sky130_fd_sc_hd cells inside every
whole-circuit run. A real-number SystemVerilog model with the RTL sequencer inside stands for the
macro in chip simulation, the sequencer passes a self-checking testbench around that model and
goes through the stock OpenROAD flow, and a trim procedure brings each part to 2.00 MHz at test.
The bias gives the frequency a small designed temperature coefficient. A bleed through a
gate-source voltage over res_high_po takes about 13 % out of the sink reference (the sizing
note in spice/soko_bias.spice), so I/IL rises
with temperature and cancels most of the load resistors' coefficient, and every PMOS mirror device
has a short cascode on its gate. The datasheet is doc/datasheet.rst.

## Block diagram

```
            TRIM[3:0]
               |
 IREF --> soko_bias --NBT, NBF, NCAS--> soko_core --S1, S2--> soko_tri --> TRIP, TRIN
 (10 uA)   PTAT cell, cascoded          timing pair,          degenerated pair
 cut off   mirror bank, bleed,          C0, sinks,
 asleep    trim in the sink reference   swing pair
               ^                            | E1, E2
               | RUN                        v
 EN --> soko_seq <---------CLK_RAW------ soko_comp --ALIVE--> soko_seq
          |   ^                          level shift, gain stage, inverters
          |   +--- POR_N --- soko_por
          +--> CLK (latch-based clock gate), READY
```

## Results

The core (soko_core) is drawn, DRC- and LVS-clean, and every whole-circuit bench simulates its
extracted netlist, with the other blocks as schematic and the sequencer mapped onto kit cells.
Every figure below comes from the run of `make test` inside `.ci/run` on a clean clone of
dfcb3fb (the sign-off run; the clean-clone run of 4dd8db9 gave every figure the same):
`signoff run signoff/soko_core.toml` and `signoff run signoff/soko.toml`, at TRIM = 8 unless a
code is named, at the corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C,
high R and C) and fast (ff, 1.98 V, 125 C, low R and C). The drawn core's run ends SIGNOFF PASS
and the whole circuit's SIGNOFF OPEN: every row of the specification is met with the extracted
core and the six planted faults are caught, and the two project rows that miss (the supply term
at tt and a trimmed part's drift at slow) stand in signoff/pending with their attempts. The
whole-circuit configuration has the lock's kind models, so sign-off words its rows as "met on the
schematic" although the core in them is the extracted one.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Core frequency, drawn core extracted, neighbours as schematic (MHz) | 1.5 to 2.5 | 1.912 | 1.548 | 2.413 |
| Frequency, whole circuit (MHz) | 1.8 to 2.2 at tt, 1.5 to 2.5 | 1.912 | 1.548 | 2.413 |
| Duty cycle, 30 mismatch samples (%) | 48 to 52 | 49.32 to 50.53 | 49.28 to 50.66 | 49.41 to 50.38 |
| Triangle, differential peak-to-peak (mV) | 400 min | 638 | 558 | 724 |
| Triangle nonlinearity, 10 to 90 % of each slope's peak-to-peak (%) | 2 max | 0.99 | 0.97 | 0.79 |
| Triangle at TRIM 0 and 15 (mV) | 400 min | 589, 661 | 520, 578 | 657, 755 |
| Triangle nonlinearity at TRIM 0 and 15, 10 to 90 % of each slope's peak-to-peak (%) | 2 max | 0.66, 1.37 | 0.69, 1.26 | 0.42, 1.80 |
| Trim span, f(0)/f(8) and f(15)/f(8) (%) | -30 to -18, +25.5 to +36 | -23.8, +30.0 | -22.9, +28.7 | -23.9, +28.3 |
| EN to first released edge (us) | 5 max | 2.75 | 3.58 | 2.14 |
| First period over settled period | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| Shortest released pulse over period | 0.40 min | 0.498 | 0.499 | 0.498 |
| Active current, IREF included (uA) | 150 max at tt | 108.9 | 88.7 | 139.9 |
| Sleep current, IREF included (nA) | 200 max at tt, 2000 at fast | 1.14 | 0.49 (datasheet run) | 460 |
| Core start-up, worst initial state (us) | 1.5 max | 0.92 | 1.00 | 0.68 |
| Released CLK edges in 8 us | 8 min | 16 | 13 | 20 |
| TRIP - TRIN rising while CLK high | +1 | +1 | +1 | +1 |
| Supply ramp with EN high: first CLK on CLK_RAW edge | 5 | 5 | 5 | 5 |
| IREF lost and restored with EN high: shortest CLK pulse over period | 0.40 min | 0.498 | 0.497 | 0.498 |
| Same: READY low after the last CLK edge (periods) | 1 max | 0.37 | 0.21 | 0.36 |
| Same: first CLK after the return on CLK_RAW edge | 5 | 5 | 5 | 5 |
| EN low for 150 to 1500 ns: shortest CLK pulse over period, RUN runts | 0.40 min, 0 | 0.498, 0 | | |
| EN high for 300 and 800 ns: RUN low after EN falls (us), then sleep current (nA) | 3 max, 200 max | 1.43 at most, 2.82 at most | | |
| EN back 30 ns after CLK_RAW's second and third rising edge after its fall: return to the first edge of the clock that stays (us) | 5 max | 2.06, 3.29 | 2.56, 4.91 | 1.63, 2.53 |
| Same: first period of that clock over the settled period, shortest pulse of the run over period | 0.95 to 1.05, 0.40 min | 1.000, 0.498 | 1.000, 0.499 | 1.000, 0.498 |
| Model against its own whole-circuit run at TRIM = 8 (%) | 3 max | 0.12 | 0.06 | 0.30 |
| Model's own frequency (MHz) | 1.5 to 2.5 at tt | 1.915 | | |
| After trim at 27 C and 1.8 V: distance from 2.00 MHz (%), code kept | 3 max, not gating | 0.85, 9 | 0.11, 15 | 0.24, 2 |
| Drift f(-40 C)/f(125 C) - 1 at 1.8 V (%) | 1.2 to 2.0 at tt, 0.5 to 2.5 | 1.50 | 2.04 | 0.86 |
| Supply term (f(1.98 V) - f(1.62 V))/f at 27 C (%) | -0.4 to +0.4 at tt | -0.65, open | -0.59 | -0.70 |
| IREF term (f(8 uA) - f(12 uA))/f, printed (%) | none | 2.12 | 1.76 | 2.61 |
| Trimmed part at -40 and 125 C and 1.62 and 1.98 V: largest distance from 2.00 MHz (%), code | 3 max | 2.74, 9 | 4.02, 15, open | 1.41, 2 |

The model rows come from the model bench, which compares the model with a whole-circuit
transistor run of its own (drawn core extracted). The last five rows come from three core-level
benches that simulate the bias, the drawn core extracted, the triangle buffer and the comparator
at each process corner's process and R and C (slow is ss with high R and C, fast is ff with low R
and C). The trim bench runs the production procedure at 27 C and 1.8 V, the tempco bench sweeps
-40 to 125 C at 1.8 V, 1.62 and 1.98 V at 27 C and IREF of 8 and 12 uA, and the trim_drift bench
trims a part as in production and then moves it to -40 and 125 C and to 1.62 and 1.98 V. The
trimmed row is a stretch row of the specification, so it is printed and gates nothing. The
production trim aims at 2.00 MHz times a centring factor of 1.009, the middle of the drift band
over the three process corners (tempco bench), so the 27 C distances above include that offset.

The sequencer has no process corner of its own:

| Row | Limit | Figure |
|---|---|---|
| Testbench failures, RTL and mapped netlist around the model (seq_bench) | 0 | 0 |
| Unknown RUN, RUN_N, CLK or READY from power-up (seq_bench) | 0 | 0 |
| EN returning at three phases after 1/8 to 6 periods: latest clock that stays after the return, model tt, slow and fast sets (seq_bench, us) | 5 max | 3.51, 4.50, 2.74 |
| Routed sequencer: DRC and antenna violations (seq_flow) | 0 | 0 |
| Setup and hold slack, slow Liberty, 5 % derate, 240 ns clock (ns) | 0 min | 58.07, 0.701 |
| Setup and hold slack, fast Liberty, 5 % derate, 240 ns clock (ns) | 0 min | 59.46, 0.184 |

The whole-circuit decks simulate the sequencer as mapped before the flow (build/soko_seq.spice
from scripts/map_seq.tcl), not the flow's final netlist. That netlist would need its own
conversion to SPICE and the one-minute flow inside `make seq`. In one design run the flow's
final netlist passed the testbench's main and reset tests (doc/logic.rst).

Six planted faults are run by `signoff run`, each a patch applied to a copy: the triangle
buffer's inputs swapped (caught by triangle_phase), the drawn swing loads shortened
(core_frequency of the drawn core's configuration), the bias mirror that feeds the sinks written
at 28 um instead of two fingers of 20 um (model_frequency, because the model's parameters follow
the block runs), the NBT bleed drawn at half its length (tempco_drift_typical), EN taken into
the second synchroniser flop directly (logic_bench), and a stop decision that no longer reads the
first synchroniser flop (logic_return_wake).

The frequency keeps 3.2 % of margin at slow and 3.5 % at fast (freq_corners in the sign-off run). The bleed pulls the corners apart
(cold goes with slow and hot with fast), so f(8) sits near their geometric centre. The core frequency of the drawn
core's own configuration (core bench, neighbours as schematic, `signoff run signoff/soko_core.toml`)
is met at the three corners.

The untrimmed frequency over the crossings (doc/crossings.txt, `make crossings`, drawn core
extracted) spans 1.42 to 2.62 MHz, because R and C can go against the transistors and
temperature, so a part is trimmed at test. The 16-code trim law is in doc/trim_law.txt (core run,
schematic): -24.0 % to +30.3 % at tt in steps of 3.3 to 4.0 % (3.2 to 4.0 % over all five
conditions of the table), and the nearest code comes within 1.87 % of 2.00 MHz at ss, tt and ff at
27 C and 1.8 V. `make trim-law` also writes the law that the trim search reads
(tools/trim_law_tt.txt).

Open items are in signoff/pending. The supply term at tt is -0.65 % against 0.4 % (tempco bench,
sign-off run): the mirror cascodes took it down from -1.60 % (core-level design runs), and most of the rest comes from the body effect of the drawn
swing pair and the PTAT device's drain-induced barrier lowering, so a p-well for M3 and M4 in the
drawn core is the route left (four attempts recorded). A part trimmed at the slow process corner
needs the top code and falls 4.02 % below 2.00 MHz at 125 C (trim_drift bench, sign-off run), because M1 leaves saturation before
the turn at the highest sink currents when hot (three attempts recorded). The stage-1 gain at
TRIM = 0 (2.44 at fast against 4, `make op-table`, schematic core) is out of reach without a change of topology, and the listed
crossings stay out of band untrimmed. The
review of the plan and of the first cut, with the result for each case, is in
doc/design_review.rst. The drawn core is described in doc/layout.rst, the model in doc/model.rst,
the sequencer's testbench and flow in doc/logic.rst, and each design failure in doc/notes.rst.

![Drawn core](doc/soko_core_layout.png)

The drawn core (layout/soko_core.tcl, rendered by `make layout-png`): C0 at the top, the sink
array in the middle, the loads at the bottom.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | in | High runs the macro. Asynchronous, CMOS levels |
| IREF | in | 10 uA sunk from the system reference. Opened while asleep, so the pin rises to the source's compliance |
| TRIM[3:0] | in | Static frequency code, set while EN is low. The sink current follows (33 + code)/(49 - code), and the measured law is in doc/trim_law.txt (core run, schematic, -24.0 % to +30.3 % at tt in steps of 3.3 to 4.0 %) |
| CLK | out | Gated clock. Low while asleep and until released, then whole pulses only |
| READY | out | High from the first released edge until sleep |
| TRIP, TRIN | out | Differential triangle. TRIP - TRIN rises while CLK is high, and its turning points fall on the CLK edges |

## Sequencing

EN rising with the bias absent raises RUN at once. The bias and the core start, and the preset
makes the first CLK_RAW edge a rising one. EN passes two CLK_RAW flops, and the latch-based gate
releases CLK on CLK_RAW's fifth rising edge after ALIVE rises, in a low phase, so the first pulse
is whole. From sleep that is the fifth edge after RUN.
When EN falls, the synchronised EN closes the gate in a low phase and RUN falls on a later edge,
three to four periods in all in the sequencer testbench (seq_bench). The stop is taken only at an
edge where both synchroniser flops and the gate enable hold EN low, that is after EN was low at
three CLK_RAW rising edges in a row, and RUN falls at the fourth. EN that returns before the third
rising edge after its fall keeps the macro running: the pulses already passed by the synchroniser
still come, the gate stays closed for one CLK_RAW edge for each edge that saw EN low, and the clock
then resumes. With EN back after the second edge one whole pulse comes after the return and the
next two are missing, so the first period after the return is three periods long; en_rewake
prints that pulse as stray_pulses = 1 at every corner, and no row judges it. EN that returns after the third edge finds the stop taken: RUN falls at the next
edge, a new EN is taken only once ALIVE shows that the bias has gone, and a full wake-up follows.
With EN back 30 ns after the second and after the third edge, the clock that stays began 2.06 and
3.29 us after the return at tt, 2.56 and 4.91 us at slow and 1.63 and 2.53 us at fast, with whole
pulses and a first period equal to the settled one (en_rewake in the sign-off run of `.ci/run`,
whole circuit, drawn core extracted). A return just after the third edge is the slowest case. At slow (the same deck with
ALIVE saved, a design run) RUN fell 0.62 us
after the return and ALIVE 0.40 us later, RUN rose again, and CLK came on the sixth CLK_RAW edge
after it, because ALIVE's rise makes the first edge and the count's clear, released with it,
misses that edge. A return right at the third edge would add at most the 30 ns, about 4.94 us
(not run). If the reference is lost while running, the comparator's
warning (BIAS_OK, a mirror of the IREF diode against a resistor) falls about 40 ns after an abrupt loss begins (plain loss-phase runs, drawn core extracted), while
the core still runs. It clears the gate enable and READY at once, and the latch closes the gate in
the low phase, so CLK ends on a whole pulse. Only a warning that falls within 10 to 20 ps of the
latch's closing edge can leave a partial pulse (doc/bias_ok_race.txt, mapped sequencer alone), about
once in 30,000 losses at slow. A pulse already under way keeps its length, because
the bias holds its mirror gates while BIAS_OK is low and CLK is high, and lets them go once the
gate has closed. ALIVE falls later, CLK_RAW is then held low and RUN
follows EN directly. When IREF returns with EN high, CLK comes back on CLK_RAW's fifth rising edge
after the warning clears. soko_por holds the sequencer clear while VDD ramps. It compares VDD
with two NMOS drops and releases POR_N once, at 1.21 to 1.45 V over tt, slow and fast on ramps of
10 us and 1 ms (por_ramp review run, schematic), above the 1.0 V taken as valid because the kit's
flops and reset latches take a reset from 0.8 V at slow (benches/por_cells.sp). A latch then
switches the detector off, and a collapse of VDD to 0 V clears the latch for the next ramp.

## How to run

| Command | What it does |
|---|---|
| `make` | Maps the sequencer, then simulates the whole macro at tt: frequency, wake-up, pulses and active current (top), duty cycle without mismatch, sleep current |
| `make test` | CI's check: draws the core, runs `signoff run` on signoff/soko_core.toml and signoff/soko.toml, prints the open items of signoff/pending, then runs the project's own tests, ending with a line `N passed, N failed` |
| `make layout` | Draws the core with Magic into build/layout (the .mag files and GDS that both configurations read) |
| `make layout-png` | Renders the drawn core into doc/soko_core_layout.png with KLayout's Python module ($PYTHON_EXE) |
| `make unit-tests` | The project's own tests alone (tcltest): measurement scripts, the model's period and parameter measurements, the trim search, and the testbench and flow readers |
| `make logic` | The sequencer testbench around the model (seq_bench), through `signoff sim` |
| `make flow` | The sequencer through the OpenROAD flow at the slow and fast corners (seq_flow), through `signoff sim` |
| `make model-params` | The model bench at tt, slow and fast, writing the model's parameter sets into model/ |
| `make datasheet` | The datasheet runs (the tempco, trim_drift, triangle and sleep benches at tt, slow and fast, and the code sweep, wake-up and noise runs at tt) and their plots, into doc/datasheet_runs.txt and doc/datasheet_*.png, outside CI |
| `make core-run` | Core-only frequency run at the three corners, into doc/core_run.txt |
| `make op-table` | Operating-point table of every block at slow and fast, at TRIM = 8, 0 and 15, into doc/op_table.txt |
| `make trim-law` | Core run at all 16 trim codes at tt, slow, fast and at 27 C, 1.8 V for ss and ff, into doc/trim_law.txt and the trim search's law tools/trim_law_tt.txt |
| `make review-runs` | Bias-loss, power-up and EN-return runs and the power-on reset alone, into doc/review_runs.txt |
| `make review-runs-por` | The power-on reset part of doc/review_runs.txt alone |
| `make pwell-junction` | The kit's p-well junction diode alone at the three corners, into doc/pwell_junction.txt |
| `make bias-ok-race` | The mapped sequencer alone, BIAS_OK falling against CLK_RAW's rising edge at the three corners, into doc/bias_ok_race.txt |
| `make crossings` | Each block's shortest bench at the crossing corners of crossings/soko_crossings.toml, outside CI, into doc/crossings.txt |

`.ci/run` installs what is missing, checks for the tools below and runs `make test`. On a clean
clone of dfcb3fb, with a copy of the shared folder beside it as the landing has it, `.ci/run` took
28 min 11 s on this 8-core machine, within the 30 minutes aimed for; an earlier clean-clone run
of 4dd8db9 (same circuits and benches, without the shared folder) took 37 min 49 s. In the
28-minute run the whole-circuit configuration took 1685 s, the drawn core's 87 s ran beside it,
and the planted faults took 192 s of the 1685 s. The six en_rewake runs (about 17 us of
simulated time each) belong to the last rows of the configuration and ended about 2.7 minutes
after the other benches. The duty,
top and triangle runs stop as soon as the edges they measure are in (the third released CLK
edge, 8.2 us after release, and CLK_RAW's seventh rising edge), and the whole-circuit runs use
ngspice's KLU solver, which in an earlier comparison run gave the same figures as its default
one about 11 % faster (not repeated here).

## Tools

- `signoff`, the project's sign-off. It judges every row of signoff/soko.toml (which includes the
  locked limits in signoff/soko.limits.toml) at every corner and prints a verdict as its last line.
  Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
  signoff/pending.
- ngspice 45, with the SKY130 kit (sky130A) under $PDK_ROOT. Plain runs outside signoff copy
  scripts/spiceinit into their folder, because the kit's models need ngspice's hsa mode.
- Magic 8.3 and Netgen for the layout, DRC, extraction and LVS, and KLayout for its DRC deck and
  the layout picture.
- Yosys (maps rtl/soko_seq.sv onto sky130_fd_sc_hd, read with its own `read_verilog -sv`), Icarus
  Verilog 13 (the model and the sequencer testbench), tclsh with tcllib, GNU make.
- The OpenROAD flow scripts under $FLOW_HOME (platform sky130hd) for seq_flow.
- gnuplot (Debian's gnuplot-nox) for the datasheet plots, installed by `make datasheet`.

## Layout of the repository

| Path | Content |
|---|---|
| layout/ | The Magic script that draws soko_core, and the picture generator |
| model/ | The real-number model, its bench and block decks, and the generated parameter sets |
| flow/ | The flow script, its constraints and its report hook |
| datasheet/ | Configuration of the datasheet runs, run by `make datasheet` and not by CI |
| spice/ | One block a file: soko_bias, soko_core, soko_tri, soko_comp, soko_por, and the top level soko |
| rtl/ | soko_seq.sv, the sequencer |
| scripts/ | Sequencer mapping, corner header, and the review and datasheet runs behind the make targets |
| benches/ | ngspice decks named as the figures they print, and the shared fixture |
| tools/ | Measurement scripts run after the benches, the trim bench and its search |
| tests/ | tcltest files, the sequencer testbench (tests/seq_bench), planted faults (tests/faults) and test inputs in tests/cases |
| signoff/ | Sign-off configuration, the copied lock and the pending list |
| crossings/ | Configuration of the crossing corners, run by `make crossings` and not by CI |
| doc/ | Design review, design notes and the recorded runs |
