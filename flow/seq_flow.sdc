# Timing constraints of soko_seq for the OpenROAD flow
current_design soko_seq

# clocks
# The run latch is transparent while ALIVE is low, so its enable pin gets a clock of its own. It
# is made on the pin rather than the port, so that it stays out of the clear logic that ALIVE also
# drives. ALIVE has no phase relation to CLK_RAW, which the comparator holds low while ALIVE is low.
create_clock -name clk_raw -period 240 [get_ports CLK_RAW]
create_clock -name alive -period 240 [get_pins run_state*/GATE_N]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# analog neighbours
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]
set_input_delay 0 -clock clk_raw [get_ports {EN ALIVE BIAS_OK POR_N}]
set_output_delay 0 -clock clk_raw [all_outputs]

# asynchronous inputs
# EN reaches the gate only through the two synchroniser flops, and ALIVE, BIAS_OK and POR_N only
# clear. Each keeps a bound of a quarter period in place of a false path, so that a long buffer
# chain on them cannot pass unseen.
set asynchronous [get_ports {EN ALIVE BIAS_OK POR_N}]
set_max_delay -ignore_clock_latency 60 -from $asynchronous
set_false_path -hold -from $asynchronous

# run latch against CLK_RAW
# The stop flop clears the run latch at a CLK_RAW edge, and RUN clears the CLK_RAW flops. Both
# crossings keep the same bound, and RUN and RUN_N only drive analog switches.
set_max_delay -ignore_clock_latency 60 -from [get_clocks clk_raw] -to [get_clocks alive]
set_max_delay -ignore_clock_latency 60 -from [get_clocks alive] -to [get_clocks clk_raw]
set_false_path -hold -from [get_clocks clk_raw] -to [get_clocks alive]
set_false_path -hold -from [get_clocks alive] -to [get_clocks clk_raw]
