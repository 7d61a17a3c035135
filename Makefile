# diosar build

SHELL := /bin/bash
PYTHON ?= python3
CELLS := bias biquad sampler cdac comparator clkgen
BUILD := build
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)/.xschem

.PHONY: all netlists cosim test signoff demo clean

all: netlists cosim

# Netlist the leaf cells
netlists: $(CELLS:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(BUILD)/xschem -N $*.spice $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(BUILD)/xschem/$*.log)"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
