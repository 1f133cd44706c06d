current_design sequencer

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# run gates the phase generator's clock beside clk, so it must settle while clk is high. ready rises
# at a falling edge and must settle before the rising edge at which the next stage samples.
set_output_delay 2.0 -clock clk -clock_fall [get_ports run]
set_output_delay 2.0 -clock clk [get_ports ready]

# POWER-DOWN
# pd is asynchronous to clk, so it gets no input delay and no recovery, removal or clock-gating check
# is timed against clk. Its release reaches the clock enable through a latch that is open only while
# clk is low, so the gated clock never rises with the release, though a latch left metastable can
# shorten its first pulse. Only run_sync[0], which the synchroniser follows, and edge_count[0] change
# on that pulse, both from a constant D, so a release next to an edge costs at most one count.
# The bound keeps bias_en and the release within a tenth of a period.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
