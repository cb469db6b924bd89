# SOKO

SOKO is a 2 MHz relaxation-oscillator hard macro on SKY130 for a buck converter. It gives the
controller a square clock and a symmetric differential triangle for the PWM comparator, draws
leakage only while asleep, and releases its first clock edge only after the core has settled. The
core is a source-coupled multivibrator. A floating MIM timing capacitor sits between the sources
of an NMOS pair and is charged in turn by two matched sinks, and resistor loads set the swing. The
frequency then follows the ratio of the sink current to the load current and the product R·C0,
not the current itself. A degenerated differential pair turns the two source ramps into the
triangle. This first cut is the whole macro at transistor level, schematic only, with the
sequencer mapped onto sky130_fd_sc_hd cells inside every whole-circuit run.

## Block diagram

```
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
```

## Results

First cut, schematic only (no block is drawn yet). Every figure below comes from the run of
`signoff run signoff/soko.toml` inside `.ci/run` on a clean clone (verdict SIGNOFF OPEN), on the
schematic netlists, at the corners
of the specification: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff,
1.98 V, 125 C, low R and C), at TRIM = 8. The lock describes the frequency and duty rows with an
extracted core, which does not exist yet, so those rows are met on the schematic only.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Frequency (MHz) | 1.8 to 2.2 at tt, 1.5 to 2.5 | 1.895 | 1.551 | 2.368 |
| Duty cycle, 30 mismatch samples (%) | 48 to 52 | 49.37 to 50.26 | 49.30 to 50.35 | 49.46 to 50.19 |
| Triangle, differential peak-to-peak (mV) | 400 min | 594 | 512 | 684 |
| Triangle nonlinearity, central 80 % (%) | 2 max | 0.81 | 0.76 | 0.57 |
| Triangle at TRIM 0 and 15 (mV) | 400 min | 562, 618 | 487, 531 | 643, 717 |
| EN to first released edge (us) | 5 max | 2.41 | 3.06 | 1.90 |
| First period over settled period | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| Shortest released pulse over period | 0.40 min | 0.499 | 0.499 | 0.499 |
| Active current, IREF included (uA) | 150 max at tt | 95.9 | | |
| Sleep current, IREF included (nA) | 200 max at tt, 2000 at fast | 0.97 | | 451 |
| Core start-up, worst initial state (us) | 1.5 max | 0.157 | 0.477 | 0.091 |
| Released CLK edges in 8 us | 8 min | 16 | 13 | 19 |
| TRIP - TRIN rising while CLK_RAW high (CLK follows CLK_RAW without inversion) | +1 | +1 | +1 | +1 |
| Supply ramp with EN high: first CLK on CLK_RAW edge | 5 | 5 | 5 | 5 |

The table predates the wider trim, in which the core's R1 and R loads grew (50 and 37 squares)
and the sink reference gained steering legs. The design runs of that change, on the schematic,
are in doc/trim_law.txt and doc/op_table.txt.

Not built yet, and listed in signoff/pending: the real-number model and its agreement row, the
trim bench and the trimmed-frequency stretch row, the sequencer's self-checking bench around the
model, its OpenROAD flow and slack rows, the drawn core with DRC, LVS and extraction, the four
planted faults, and the crossing runs. The review of the plan, with the result for each finding,
is in doc/design_review.rst. The core-only frequency run, the operating-point table at slow and
fast and the sequencing runs are in doc/core_run.txt, doc/op_table.txt and doc/review_runs.txt,
and each design failure met so far is in doc/notes.rst.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | in | High runs the macro. Asynchronous, CMOS levels |
| IREF | in | 10 uA sunk from the system reference. Opened while asleep, so the pin rises to the source's compliance |
| TRIM[3:0] | in | Static frequency code, set while EN is low. The sink current follows (37 + code)/(51 - code), and the measured law is in doc/trim_law.txt (schematic, -23.9 % to +28.9 % at tt in steps of 3.4 to 3.8 %) |
| CLK | out | Gated clock. Low while asleep and until released, then whole pulses only |
| READY | out | High from the first released edge until sleep |
| TRIP, TRIN | out | Differential triangle. TRIP - TRIN rises while CLK is high, and its turning points fall on the CLK edges |

## Sequencing

EN rising with the bias absent raises RUN at once. The bias and the core start, and the preset
makes the first CLK_RAW edge a rising one. EN passes two CLK_RAW flops, and the latch-based gate
releases CLK on CLK_RAW's fifth rising edge after RUN, in a low phase, so the first pulse is whole.
When EN falls, the synchronised EN closes the gate in a low phase and RUN falls on a later edge,
three to four periods in all in the sequencer's Icarus test. If the synchronised EN is high again at
that decision the macro keeps running and the gate reopens. After RUN has fallen a new EN is taken
only once ALIVE shows that the bias has gone, 217 ns later in the sign-off run's en_return case at
tt with EN low for 1500 ns (schematic). If the reference is lost while running, the comparator's
warning (BIAS_OK, a mirror of the IREF diode against a resistor) falls within about 30 ns, while
the core still runs. It clears the gate enable and READY at once, and the latch closes the gate in
the low phase, so CLK ends on a whole pulse. ALIVE falls later, CLK_RAW is then held low and RUN
follows EN directly. When IREF returns with EN high, CLK comes back on CLK_RAW's fifth rising edge
after the warning clears. soko_por holds the sequencer clear while VDD ramps. On a 1 ms ramp,
and at fast on a 10 us ramp, it releases below 1.28 V, which is listed as open.

## How to run

| Command | What it does |
|---|---|
| `make` | Maps the sequencer, then simulates the whole macro at tt: frequency, wake-up, pulses and active current (top), duty cycle without mismatch, sleep current |
| `make test` | CI's check: `signoff run signoff/soko.toml`, then the project's own tests, ending with a line `N passed, N failed` |
| `make unit-tests` | The project's own tests alone: measurement scripts (tcltest) and the sequencer's Icarus test |
| `make core-run` | Core-only frequency run at the three corners, into doc/core_run.txt |
| `make op-table` | Operating-point table of every block at slow and fast, at TRIM = 8, 0 and 15, into doc/op_table.txt |
| `make trim-law` | Core run at all 16 trim codes at tt, slow, fast and at 27 C, 1.8 V for ss and ff, into doc/trim_law.txt |
| `make review-runs` | Bias-loss, power-up and EN-return runs and the power-on reset alone, into doc/review_runs.txt |
| `make crossings` | Each block's shortest bench at the crossing corners of crossings/soko_crossings.toml, outside CI, into doc/crossings.txt |

`.ci/run` installs what is missing, checks for the tools below and runs `make test`. On a clean
clone on this 8-core machine `.ci/run` took 15 min 41 s, of which the sign-off run took 938 s.

## Tools

- `signoff`, the project's sign-off. It judges every row of signoff/soko.toml (which includes the
  locked limits in signoff/soko.limits.toml) at every corner and prints a verdict as its last line.
  Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
  signoff/pending.
- ngspice 45, with the SKY130 kit (sky130A) under $PDK_ROOT. Plain runs outside signoff copy
  scripts/spiceinit into their folder, because the kit's models need ngspice's hsa mode.
- Yosys (maps rtl/soko_seq.sv onto sky130_fd_sc_hd, read with its own `read_verilog -sv`), Icarus
  Verilog 13, tclsh with tcllib, GNU make.

## Layout of the repository

| Path | Content |
|---|---|
| spice/ | One block a file: soko_bias, soko_core, soko_tri, soko_comp, soko_por, and the top level soko |
| rtl/ | soko_seq.sv, the sequencer |
| scripts/ | Sequencer mapping, corner header, core run, operating-point table, review runs |
| benches/ | ngspice decks named as the figures they print, and the shared fixture |
| tools/ | Measurement scripts run after the benches |
| tests/ | tcltest files, the sequencer testbench (tests/seq), and test inputs in tests/cases |
| signoff/ | Sign-off configuration, the copied lock and the pending list |
| crossings/ | Configuration of the crossing corners, run by `make crossings` and not by CI |
| doc/ | Design review, design notes and the recorded runs |
