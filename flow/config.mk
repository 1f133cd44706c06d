export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(SEQUENCER_FLOW)/../rtl/sequencer.sv
export SDC_FILE           = $(SEQUENCER_FLOW)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The core holds one met4 and one met5 strap of the platform's power grid, whose pitch is 27 um
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The tree is rooted at first_gate, so clk reaches hold_gate, open_gate and first_gate on bare wire,
# because a buffer ahead of them would switch with clk in power-down. The latches need no balancing
# delay, as their paths end at the enable latch and at the clock-gating check of first_gate, which
# see the same clk.
export CTS_ARGS          = -sink_clustering_enable -repair_clock_nets -clk_nets clock_gated
export PRE_FLOORPLAN_TCL = $(SEQUENCER_FLOW)/dont_touch.tcl
