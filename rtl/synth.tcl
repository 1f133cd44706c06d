yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}
set out build/synth

read_liberty -lib $liberty
read_slang rtl/sequencer.sv
synth -top sequencer -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean
check -assert
tee -o $out/sequencer.stat stat -liberty $liberty
write_verilog -noattr $out/sequencer.v
write_json $out/sequencer.json
