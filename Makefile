SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SC_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LEAF := residue_amp bias_gen comparator sampler ladder cdac_slice trim_array top_switch
NETLISTS := $(LEAF:%=build/netlist/%.spice) build/netlist/sequencer.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FUNCTION_LOG := build/signoff/hinres.sim.function/spec/function/tt/post.log

.PHONY: all netlists layout function test unit signoff plots draw crossings
all: function

netlists: $(NETLISTS)

# XSCHEM NETLISTS
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

# MAGIC LAYOUTS
# Each script in layout/ draws one block and writes build/layout/CELL.gds
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { cat build/layout/$*.log; exit 1; }

# SEQUENCER
build/synth/sequencer.json: rtl/sequencer.sv rtl/synth.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/sequencer.log -c rtl/synth.tcl

build/netlist/sequencer.spice: build/synth/sequencer.json rtl/gates_to_spice.py
	@mkdir -p build/netlist
	$(PYTHON) rtl/gates_to_spice.py $< --top sequencer --cells $(SC_SPICE) --output $@

# FUNCTION AT TT
function: netlists layout
	@status=0; signoff sim signoff/hinres.toml function --corner tt || status=$$?; \
	cat $(FUNCTION_LOG); exit $$status

# CROSSED CORNERS
# Each block's shortest bench at the crossings of process, supply, temperature and passives, run
# once outside CI; the logs stay in build/crossings.
CROSSINGS := ss_hot,ff_hot_low,ff_cold,ss_low_rc,ff_high_rc
CROSSING_BENCHES := amp_dc amp_loop startup trim comp_offset settle wake wake_ramp thresholds

crossings: netlists layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/hinres.toml $$bench --corner $(CROSSINGS) --samples 0 -j 5 \
	    --out build/crossings/$$bench > build/crossings.$$bench.log 2>&1 || status=1; \
	  cat build/crossings.$$bench.log; \
	done; exit $$status

# TESTS AND SIGN-OFF
test: unit signoff plots

unit:
	$(PYTHON) -m pytest -q tests

# The CPU time counts every process that a run waited for, ngspice and Icarus included.
signoff: netlists layout
	@status=0; \
	for config in $(CONFIGS); do \
	  TIMEFORMAT="time of $$config: wall %0R s, CPU %0U s user and %0S s system"; \
	  time signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending || true; \
	exit $$status

# DATASHEET PLOTS
# The datasheet's curves from the logs that the last signoff run of hinres left, and the two layouts
PLOT_RUN ?= signoff run of commit $(shell git rev-parse --short HEAD 2>/dev/null)

plots: layout
	$(PYTHON) doc/plots.py build/signoff/hinres --out doc --run "$(PLOT_RUN)"

# GENERATED SCHEMATICS
# The capacitor-array schematics are written by this generator and committed
draw:
	$(PYTHON) xschem/draw/arrays.py xschem
