# clk keeps running in power-down, so the resizer must neither buffer it nor resize the hand-instanced cells
set_dont_touch [get_nets clk]
set_dont_touch [get_cells {hold_gate release_latch open_gate enable_latch first_gate}]
