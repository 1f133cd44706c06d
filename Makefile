SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAF := residue_amp bias_gen comparator ladder cdac_slice trim_array top_switch
NETLISTS := $(LEAF:%=build/netlist/%.spice)

.PHONY: all netlists
all: netlists

netlists: $(NETLISTS)

# XSCHEM NETLISTS
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }
