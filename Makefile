# diosar build

SHELL := /bin/bash
PYTHON ?= python3
CELLS := bias biquad tia sampler cdac comparator clkgen
BUILD := build
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)/.xschem

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
.PHONY: all netlists cosim synth layout abstracts picture test check tone crossed packages clean

all: netlists cosim synth layout

# Netlist the leaf cells
netlists: $(CELLS:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(BUILD)/xschem -N $*.spice $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(BUILD)/xschem/$*.log)"; rm -f $@; exit 1; }

# Compile the logic for d_cosim
cosim: $(BUILD)/cosim/sar_cosim.so

$(BUILD)/cosim/sar_cosim.so: rtl/sar_cosim.v rtl/sar_logic.sv
	@mkdir -p $(BUILD)/cosim
	@echo "compiling the SAR logic with Verilator"
	@cd $(BUILD)/cosim && ngspice vlnggen $(abspath rtl/sar_cosim.v) $(abspath rtl/sar_logic.sv) > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	@test -s $@ || { echo "vlnggen wrote no $@"; exit 1; }

# Synthesise the logic to kit cells for the power bench
synth: $(BUILD)/synth/sar_logic.spice

$(BUILD)/synth/sar_logic.spice: rtl/sar_logic.sv scripts/synth.tcl scripts/verilog_to_spice.py
	@mkdir -p $(BUILD)/synth
	@echo "synthesising the SAR logic to sg13g2_stdcell"
	@STDCELL=$(STDCELL) TMPDIR=/tmp yosys -q -l $(BUILD)/synth/yosys.log -c scripts/synth.tcl
	@$(PYTHON) scripts/verilog_to_spice.py $(BUILD)/synth/sar_logic.v $(STDCELL)/spice/sg13g2_stdcell.spice $@

# Draw the DAC and the converter's core with the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
DRAWN := cdac comparator sampler clkgen

layout: $(DRAWN:%=$(BUILD)/gds/%.gds) abstracts

$(BUILD)/gds/%.gds: layout/%.py layout/drawing.py
	@mkdir -p $(BUILD)/gds
	@$(KLAYOUT_PYTHON) layout/$*.py $@

# Write the LEF abstract of each drawn block
abstracts: $(DRAWN:%=$(BUILD)/lef/%.lef)

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds $(BUILD)/xschem/%.spice layout/abstract.py
	@mkdir -p $(BUILD)/lef
	@$(KLAYOUT_PYTHON) layout/abstract.py $< $(BUILD)/xschem/$*.spice $@

# Render the drawn blocks for the documentation
picture: $(DRAWN:%=layout/%.png)

layout/%.png: $(BUILD)/gds/%.gds
	@$(KLAYOUT_PYTHON) layout/$*.py --picture $@ $<

# Install the Python packages
packages:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# Run the measurement tests
test:
	$(PYTHON) -m pytest -q tests

check: packages all test

# Convert a tone on transistors at the typical corner
tone: packages all
	signoff sim signoff/diosar.toml tone --corner tt
	@mkdir -p $(BUILD)/demo
	cp $(BUILD)/signoff/diosar.sim.tone/spec/tone/tt/tone.png $(BUILD)/demo/tone.png

# Run each block's shortest benches at the crossed corners, outside CI
CROSSED := sf fs ff_low ss_high ss_bcs ff_wcs
CROSSED_BENCHES := filter startup distortion noise offset sampler
CROSSED_JOBS ?= 4

crossed: packages all
	@status=0; for corner in $(CROSSED); do \
		echo "crossed corner $$corner"; \
		signoff sim signoff/crossed/diosar-crossed.toml $(CROSSED_BENCHES) --corner $$corner --samples 0 -j $(CROSSED_JOBS) \
			--out $(BUILD)/signoff/crossed-$$corner || status=1; \
		signoff sim signoff/crossed/cdac-crossed.toml cdac --corner $$corner --samples 0 -j $(CROSSED_JOBS) \
			--out $(BUILD)/signoff/crossed-cdac-$$corner || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)

# Run the logic bench and the reset test in Icarus
.PHONY: logic

logic:
	$(PYTHON) -m diosar.logic --folder $(BUILD)/logic

# Place and route the logic through the stock flow
.PHONY: flow
flow:
	$(PYTHON) flow/run.py --work $(BUILD)/flow

# Real-number model
.PHONY: model demo model-parameters
MODEL_SOURCES := rtl/sar_logic.sv model/diosar_model.sv model/model_tb.sv

model: $(BUILD)/model/model_tb.vvp

$(BUILD)/model/model_tb.vvp: $(MODEL_SOURCES)
	@mkdir -p $(BUILD)/model
	@echo "compiling the model with Icarus"
	@iverilog -g2012 -o $@ $(MODEL_SOURCES) > $(BUILD)/model/iverilog.log 2>&1 || { cat $(BUILD)/model/iverilog.log; exit 1; }

# Convert a tone on the model with the committed tt parameters
demo: packages model
	$(PYTHON) -m diosar.model demo model/parameters_tt.txt --out $(BUILD)/demo --image $(BUILD)/model/model_tb.vvp

# Measure the tt parameters again through the model bench
model-parameters: all
	signoff sim signoff/diosar.toml model --corner tt --samples 0 -j 2 --out $(BUILD)/signoff/model-parameters
	cp $(BUILD)/signoff/model-parameters/spec/model/tt/model_parameters.txt model/parameters_tt.txt
