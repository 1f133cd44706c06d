current_design sequencer

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# run gates the phase generator's clock beside clk, so run and ready must settle while clk is high
set_output_delay 2.0 -clock clk -clock_fall [get_ports {run ready}]

# POWER-DOWN
# pd is asynchronous to clk, so it gets no input delay and no recovery, removal or clock-gating check
# is timed against clk. Its release reaches the clock enable through a latch that is open only while
# clk is low, so the first gated edge is a full edge of clk. Only run_sync[0], which the synchroniser
# follows, and edge_count[0] can change on that edge, so a release next to it costs at most one count.
# The bound keeps bias_en and the release within a tenth of a period.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
