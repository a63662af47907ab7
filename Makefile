# gemsarmonitor build and checks

SHELL := /bin/bash
CONFIG := signoff/sar_adc.toml
BUILD := build
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all rtl cdac layout layout-png rtl-test pytest test signoff converter crossings mismatch latch-terms residue logic flow model-records plots clean

# Run the converter at typical and print its codes
all: rtl layout
	signoff sim $(CONFIG) converter --corner typical
	@cat $(BUILD)/signoff/sar_adc.sim.converter/spec/converter/typical/post.log

# Build the controller for co-simulation
rtl: $(BUILD)/rtl/sar_ctrl.vvp

$(BUILD)/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -o $@ $<

# Regenerate the capacitor array
cdac:
	$(PYTHON) tools/gen_cdac.py

# Draw the comparator
layout: $(BUILD)/layout/comparator.gds

$(BUILD)/layout/comparator.gds: layout/comparator.py
	mkdir -p $(BUILD)/layout
	$(PYTHON_EXE) layout/comparator.py $@

# Picture of the comparator for the docs
layout-png: $(BUILD)/layout/comparator.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/comparator_layout.png

# Test the controller with an ideal comparator
rtl-test: $(BUILD)/rtl/sar_ctrl_tb.vvp
	$(VVP) -n $< | tee $(BUILD)/rtl/sar_ctrl_tb.log
	grep -q "controller test: [0-9]* passed, 0 failed" $(BUILD)/rtl/sar_ctrl_tb.log

$(BUILD)/rtl/sar_ctrl_tb.vvp: rtl/sar_ctrl.sv tests/rtl/sar_ctrl_tb.sv
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -o $@ $^

# Test the measurement scripts and generators
pytest:
	$(PYTHON) -m pytest -q tests

# Everything that CI runs
test: rtl rtl-test pytest layout signoff

signoff: rtl layout
	signoff run $(CONFIG)
	signoff run signoff/comparator.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Once-off runs outside CI, recorded in the design notes
crossings: rtl layout
	$(PYTHON) tools/corner_runs.py crossings converter-crossing

mismatch: rtl layout
	$(PYTHON) tools/corner_runs.py mismatch

latch-terms:
	$(PYTHON) tools/corner_runs.py latch-terms

# Top-plate residues of one conversion at fast
residue: rtl layout
	signoff sim $(CONFIG) residue --corner fast
	@cat $(BUILD)/signoff/sar_adc.sim.residue/spec/residue/fast/post.log

# Controller bench and reset test in Icarus
logic:
	bash benches/logic/run_logic.sh

# Controller through the stock OpenROAD flow
flow:
	bash flow/run_flow.sh

# Model records too long for CI: linearity, SNDR over input frequency, spectrum
model-records:
	signoff sim $(CONFIG) model_records --corner slow --at temp=70 --samples 2 -j 2 --out $(BUILD)/records/linearity
	@cat $(BUILD)/records/linearity/spec/model_records/*_sample_1/command.log

# Datasheet curves from the model, the SNDR rows' samples and the wake-up bench
# The plot script needs matplotlib.
plots: rtl layout model-records
	signoff sim $(CONFIG) model_sndr --corner slow --at temp=70 --samples 20 -j 4 --out $(BUILD)/records/sndr_slow
	signoff sim $(CONFIG) model_sndr --corner typical --samples 20 -j 4 --out $(BUILD)/records/sndr_typical
	signoff sim $(CONFIG) wakeup -j 3 --out $(BUILD)/records/wakeup
	mkdir -p $(BUILD)/records/sndr
	cp -r $(BUILD)/records/sndr_slow/spec/model_sndr/. $(BUILD)/records/sndr_typical/spec/model_sndr/. $(BUILD)/records/sndr/
	$(PYTHON) tools/datasheet_plots.py --records $(BUILD)/records/linearity/spec/model_records/slow_temp_70.0_sample_1 \
		--sndr $(BUILD)/records/sndr --wakeup $(BUILD)/records/wakeup/spec/wakeup
	$(PYTHON_EXE) layout/plot_layout.py $(BUILD)/layout/comparator.gds doc/comparator_layout.png

clean:
	rm -rf $(BUILD)
