Sequencer testbench and flow
============================

The sequencer (rtl/soko_seq.sv) is checked in two ways. A self-checking Icarus testbench runs it
inside the real-number model of the macro, and a Tcl script takes it through the stock
OpenROAD flow on sky130hd at the slow and fast corners. Both are command benches of the
whole-circuit configuration (``seq_bench`` and ``seq_flow``) with no process corner of their own.

Testbench
---------

tests/seq_bench/seq_bench.sv instantiates ``soko_model`` and drives EN, TRIM, VDD and IREF. It
reads the model's internal nets (``clk_raw``, ``alive``, ``bias_ok``, ``por_n``, ``run``,
``run_n``) by hierarchical reference. tests/seq_bench/run.tcl compiles it twice, once with the RTL
and once with the mapped netlist build/soko_seq.v (from ``make seq``, on the kit's functional cell
models), because the mapped netlist is what the whole-circuit decks simulate. Each build runs
three tests. ``+test=main`` holds the event cases and ``+test=reset`` holds the power-up cases, and
the model reads its own tt parameter set (model/params_tt.txt) in both unless ``--params PATH`` is
given. ``+test=return`` holds the sweep of EN returning during a shutdown and runs once with each
of the model's committed parameter sets (model/params_tt.txt, params_slow.txt and
params_fast.txt), so the sequencer meets the slow corner's period and bias delays there.

The script prints the sum over the ten logs:

========================  ===========================================================
Figure                    Meaning
========================  ===========================================================
``failures``              failed checks and monitor violations (row logic_bench)
``unknown_outputs``       each X or Z on RUN, RUN_N, CLK or READY (row logic_reset)
``return_wake_us``        the latest clock that stays after EN returns, over the six
                          return logs (row logic_return_wake)
========================  ===========================================================

It cross-counts the ``FAIL`` lines of each log against its totals and stops with an error when a
log is missing, cut short or miscounted, when a return log lacks its figure, or when a simulation
stops on ``$fatal``. Run it with
``make logic``, or with ``SIGNOFF_DIR=DIR tclsh tests/seq_bench/run.tcl``.

Monitors
~~~~~~~~

The monitors run through every case and report only violations. We say the bias is *sound* while
RUN, ALIVE, BIAS_OK and POR_N are all high.

====================  =====================================================================
Label                 Rule
====================  =====================================================================
release_edge          The first CLK pulse after the bias becomes sound is on CLK_RAW's fifth
                      rising edge (with EN high throughout), and never earlier
clk_edges             CLK rises and falls only with CLK_RAW
clk_high_width        CLK is high for at least 40 % of the CLK_RAW period, unless the supply
                      is being switched off
clk_low_width         CLK is low for at least 40 % of the period between pulses
clk_needs_bias        CLK rises only while the bias is sound
gate_closes           No CLK pulse from the fourth CLK_RAW rising edge after EN fell
shutdown_edge         RUN is low by the fourth CLK_RAW rising edge after EN fell
shutdown_latency      With the clock running steadily, EN low gives exactly three more CLK
                      pulses and RUN falls on the fourth edge (the two synchroniser flops)
ready_rise            READY rises with the first released CLK pulse and at no other time
ready_needs_bias      READY is low whenever the bias is not sound
run_follows_en        RUN rises only with EN high
run_held_by_por       RUN rises only with POR_N high
run_low_width         RUN is low for at least 100 ns when it returns
run_fall              CLK and READY are low once RUN falls, and RUN_N is its complement
asleep                When ALIVE falls with EN low, RUN, CLK, READY and CLK_RAW are low
return_wake           After EN returns during a shutdown, the clock that stays begins within
                      5 us (return test)
return_first_period   That clock's first period is within ±5 % of the settled period (return
                      test)
unknown_outputs       No X or Z on RUN, RUN_N, CLK or READY after time zero has settled
watchdog, finished    The test reaches its end within 20 ms of simulated time
====================  =====================================================================

The stop flop is set only when EN was low at three CLK_RAW rising edges in a row (both
synchroniser flops and the gate enable low), so RUN falls at the fourth. EN that returns before
the third edge after its fall keeps the macro running. EN that returns after the third edge finds
the stop decided: RUN falls at the next edge and a full wake-up follows once ALIVE has fallen. The
testbench waits four periods after raising EN before it looks for READY.

In the return test the clock that stays begins at the first CLK rising edge after EN returns
from which no period up to the end of a window of 5 us plus eight periods is longer than 1.5
periods. A gap in CLK is a whole number of periods, so the threshold parts a gap from a period.

Cases
~~~~~

=========================  ================================================================
Labels                     Case
=========================  ================================================================
power_up, release          Supply ramp over 2 us with EN low, then EN high
en_fall_-1.0ns ...         EN falls −1, −0.2, 0 and +0.5 ns from a CLK_RAW rising edge, then
en_fall_0.5ns              sleep and wake
en_low_short_0 ... 9       EN low for 50 ns to 0.95 of a period at a drawn phase: RUN and
                           READY stay high and CLK resumes
sleep_0 ... 199            200 sleeps with EN falling at a drawn phase, half of them 12 us long
                           and the rest 0.1 to 4 us long, each followed by a wake-up
en_high_100ns ... 3000ns   From sleep, EN high for 0.1 to 3 us in 0.1 us steps: RUN falls
                           again and the macro stays asleep
iref_loss_running_0 ... 3  IREF removed while running at four phases: READY low at once, the
                           clock stopped with RUN held, then IREF back with EN high and the
                           wake-up counted again
iref_dip_200ns ... 1000ns  IREF removed for 0.2 to 1 us, shorter than the ALIVE delay
iref_sag_0, iref_sag_1     IREF between the two trip currents, so that only BIAS_OK falls,
                           then IREF back or EN low
iref_loss_en_low ...       IREF lost while running and then EN low, IREF back while asleep
iref_loss_asleep,          IREF lost while asleep, EN high without it (RUN follows EN, no
iref_absent                clock), then IREF back
trim_15, trim_0, trim_8    TRIM changed while asleep: no activity, a counted wake-up and a
                           shorter (code 15) or longer (code 0) period than at code 8
supply_ramp_10us,          Supply switched off, then ramped over 10 us and 1 us with EN high
supply_ramp_1us
reset_*                    The reset test: power-up with EN low and with EN high, and a 10 ns
                           supply ramp
en_return_0.10_1 ...       The return test: EN falls 0.1, 0.45 and 0.8 of a period after a
en_return_0.80_48          CLK_RAW rising edge and returns after 1/8 to 6 periods in eighths,
                           144 returns, each timed to the clock that stays
=========================  ================================================================

The phases and lengths come from a linear congruential generator with a fixed seed, so every
run draws the same values.

Results
~~~~~~~

``signoff sim signoff/soko.toml seq_bench --corner tt`` (RTL and mapped netlist) gave
``failures = 0``, ``unknown_outputs = 0`` and ``return_wake_us = 4.4992`` in 4.1 s of
simulation. With the model's tt set each design passed 598 checks in the main test and 8 in the
reset test, with 1784 CLK pulses, 206 counted releases and 158 timed shutdowns. 166 of the 200
sleeps dropped RUN, and the other 34 returned EN before the stop was taken. The model's CLK period
was 675.8 ns at code 0, 522.3 ns at code 8 and 406.6 ns at code 15.

The return test timed all 144 returns with each parameter set, and each design passed its 147
checks. The latest clock that stays came 3.5085 us after the return with the tt set, 4.4992 us
with the slow set (EN falling 0.8 of a period after an edge and back after 18/8 periods, just
after the third edge) and 2.7434 us with the fast set, and every first period was the settled
one. At slow this is 0.41 us less than the whole circuit gives for a return just after the third
edge (4.91 us, en_rewake). After a short sleep the circuit's core is already running when ALIVE
rises, so ALIVE's rise makes the first CLK_RAW edge and the release count, whose clear is released
at the same moment, misses it. The model starts its core only at ALIVE.

Design runs of the same script, not part of sign-off:

- With ``--params model/params_slow.txt`` and ``--params model/params_fast.txt`` (the committed
  sets of ``make model-params``) the main and reset tests gave no failures and no unknown
  outputs.
- An earlier slow set, whose reference-loss delay was read against the pin current while it
  still charged, had a BIAS_OK delay (``warning_delay``) of 7.6 us against an ALIVE delay of
  1.96 us. With it ALIVE stopped CLK_RAW before the warning closed the gate, and the testbench
  gave 18 failures (CLK pulses of 32 to 185 ns, READY still high 200 ns after the loss). The
  model's extraction was mended (the slow set now reads 40 ns, as the whole circuit's loss runs
  show), and the logic was left as it was.
- The flow's final netlist (6_final.v of the seq_flow run below, on the kit's functional models)
  passed the main and reset tests with no failure and no unknown output with the tt set, and the
  return test with each of the three sets with the same figures as the RTL.

The planted fault tests/faults/seq_single_flop_sync.patch feeds EN straight into the second
synchroniser flop. The fault run of ``signoff run signoff/soko.toml`` (clean-clone run of
``.ci/run``) planted it in a copy rebuilt with ``make seq`` and reported it caught by logic_bench
with 862 failures, every one of them a shutdown_latency violation: 178 in each design's main
test, one in each reset test and 84 in each return log.

The planted fault tests/faults/seq_stop_reads_sync.patch takes ``~enable_meta`` out of the stop
decision, so a stop is taken while the first synchroniser flop already holds a returned EN high.
The same fault run reported it caught by logic_return_wake at 5.1449 us, with 12 failures, all of
them return_wake with the slow set (six on the RTL and six on the mapped netlist, each a return
just after the second edge). The tt and fast sets gave 4.0308 and 3.1565 us and no failure.

Flow
----

flow/seq_flow.tcl writes a design configuration and a post-CTS hook into ``$SIGNOFF_DIR`` and runs
``make finish`` of the flow in ``$FLOW_HOME`` with ``WORK_HOME`` set to that folder, so nothing is
written into the source tree. It then reads the route log, the router's DRC report and the slack
report, and prints the figures. It exits non-zero when a stage fails, a report is missing or a
line can't be read. ``make flow`` runs it through ``signoff sim``, and
``tclsh flow/seq_flow.tcl --read ROUTE_LOG DRC_REPORT SLACK_REPORT`` reads a finished run.

Settings
~~~~~~~~

===========================  ======================================================================
Variable                     Value
===========================  ======================================================================
PLATFORM                     sky130hd
CORNERS                      ``slow fast``
SLOW_LIB_FILES               sky130_fd_sc_hd__ss_n40C_1v60.lib (the ss, 1.62 V, −40 C corner has no
                             1.62 V view, and 1.60 V is the nearest below)
FAST_LIB_FILES               sky130_fd_sc_hd__ff_100C_1v95.lib (nearest to ff, 1.98 V, 125 C)
DIE_AREA, CORE_AREA          60 × 60 um, core 5.52 to 54.28 by 5.44 to 54.4 um, so that the
                             platform's power straps fall inside
PLACE_DENSITY                0.3
SETUP_SLACK_MARGIN           0.1 ns
HOLD_SLACK_MARGIN            0.1 ns
SKIP_CTS_REPAIR_TIMING       1, with POST_CTS_TCL sourcing the constraints with the clock tree
                             built, then ``repair_timing`` and ``detailed_placement``
BUFFER_PORTS_ARGS            ``-buffer_cell sky130_fd_sc_hd__buf_4``, as in the mapped netlist
POST_FINAL_REPORT_TCL        flow/seq_flow_report.tcl (worst slack of each corner, check_setup)
SKIP_REPORT_METRICS          1
NUM_CORES                    1
===========================  ======================================================================

Constraints
~~~~~~~~~~~

flow/seq_flow.sdc has a 240 ns clock on CLK_RAW and a second 240 ns clock on the enable pin of
the run latch, which is transparent while ALIVE is low. The clock is made on the latch pin rather
than on the ALIVE port, so it stays out of the clear logic that ALIVE also drives. The gate latch
is timed by CLK_RAW (transparent in the low phase). A 5 % derate is applied (0.95 early, 1.05
late), with 0.2 ns of setup and 0.05 ns of hold uncertainty.

EN, ALIVE, BIAS_OK and POR_N are asynchronous. EN reaches the gate only through the two
synchroniser flops, and ALIVE, BIAS_OK and POR_N only clear. Each keeps a 60 ns bound
(a quarter period) from the port in place of a false path, so that a long buffer chain can't go
unseen, and has no hold check. The two crossings between the run latch and the CLK_RAW flops (the
stop flop clears the latch, and RUN clears the flops) have the same 60 ns bound and no hold check.
The flow script fails the run when check_setup reports anything.

The period is well below the nominal 500 ns because CLK_RAW runs faster than 2 MHz at the
corners. It reaches about 3.0 MHz at the fast corner at code 15 and about 3.6 MHz at the ss,
1.62 V, −40 C crossing with low R and C, and the planned spread-spectrum input adds up to 12 %
on top, which is about 4.1 MHz or 245 ns.

Results
~~~~~~~

``signoff sim signoff/soko.toml seq_flow --corner tt`` with the 240 ns constraint (run folder
build/records/flow), with the stop decision that reads the first synchroniser flop, took about a
minute on a machine shared with other simulations:

=========================  =========
Figure                     Value
=========================  =========
violations                 0
setup_slack_slow_ns        58.070
hold_slack_slow_ns         0.7011
setup_slack_fast_ns        59.458
hold_slack_fast_ns         0.1839
=========================  =========

The worst setup slack at both corners is in the group of the 60 ns bounds from the asynchronous
inputs. The CLK_RAW group's own worst setup slack is 117.3 ns at slow and 119.1 ns at fast, and
the run latch group's is 59.7 and 59.9 ns (6_corner_slack.rpt). The report gives slacks only, and
the worst hold path of this run was not looked up. The final netlist has 49 cells, among them 12
clock-tree buffers and 8 port buffers. A one-off timing run
of the routed design of the 400 ns constraint with the ff_n40C_1v95 Liberty gave 0.1548 ns of
hold slack, and it was not repeated with 240 ns.

The whole-circuit decks keep the pre-flow mapping (build/soko_seq.spice from scripts/map_seq.tcl).
The flow's netlist would need its own SPICE conversion and the minute of the flow in ``make seq``,
and benches share no results.
