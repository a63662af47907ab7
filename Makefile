# gemsarmonitor build and checks

SHELL := /bin/bash
CONFIG := signoff/sar_adc.toml
BUILD := build
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3

.PHONY: all rtl cdac rtl-test pytest test signoff converter clean

# Run the converter at typical and print its codes
all: rtl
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
test: rtl rtl-test pytest signoff

signoff: rtl
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
