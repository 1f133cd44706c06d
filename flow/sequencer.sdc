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
# is timed against clk. Its release passes a latch open while clk is high and then one open while clk
# is low, so the clock enable changes only just after a falling edge, and a first latch left
# metastable by a release next to that edge resolves within the low phase, before the enable is used.
# The bound keeps bias_en and the release within a tenth of a period.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
