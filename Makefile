# gemsarmonitor build and checks

SHELL := /bin/bash
CONFIG := signoff/sar_adc.toml
BUILD := build
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all example rtl cdac layout layout-png rtl-test pytest test signoff converter crossings mismatch latch-terms residue logic flow model-records plots clean

# Report a long run once a minute while it runs
# ngspice holds back its progress until it exits, so only the time is shown.
define minutes
	@echo "make: $(1), about $(2) min"
	@start=$$SECONDS; next=60; $(3) & job=$$!; \
	while kill -0 $$job 2> /dev/null; do \
	  sleep 2; \
	  if (( SECONDS - start >= next )); then echo "make: $(1), $$(( next / 60 )) min so far"; (( next += 60 )); fi; \
	done; \
	wait $$job
endef

# Run the converter at typical and print its codes
CONVERTER_RUN := converter DC sweep at typical (tt, 1.2 V, 27 C) on transistors

all: rtl layout
	$(call minutes,$(CONVERTER_RUN),4,signoff sim $(CONFIG) converter --corner typical)
	@cat $(BUILD)/signoff/sar_adc.sim.converter/spec/converter/typical/post.log

# Convert three single inputs with the example deck in plain ngspice
# ngspice reads no title line in an included file, so a block netlist's
# leading title becomes a comment in the gathered copy. ngspice hands
# sim_args to Icarus in lower case and with $ROOT unexpanded, so a link
# named $root in the run folder leads to the project. The comparator's and
# the arrays' extracted netlists come from their own sign-off runs.
EXAMPLE := $(BUILD)/example
EXAMPLE_CORNER ?= typical
EXAMPLE_BLOCKS := spice/vcm_gen.spice spice/bp_switch.spice spice/bp_driver.spice spice/top_switch.spice
EXTRACTED_COMPARATOR := $(BUILD)/signoff/comparator/netlists/comparator.spice
EXTRACTED_CDAC := $(BUILD)/signoff/cdac/netlists/cdac.spice
EXAMPLE_RUN := example deck, three single conversions at $(EXAMPLE_CORNER) in plain ngspice
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
corner_typical := mos_tt res_typ cap_typ 27 1.2
corner_slow := mos_ss res_wcs cap_wcs 0 1.08
corner_fast := mos_ff res_bcs cap_bcs 70 1.32
EXAMPLE_SETTING = $(or $(corner_$(EXAMPLE_CORNER)),$(error EXAMPLE_CORNER is typical, slow or fast))

$(EXTRACTED_COMPARATOR): $(BUILD)/layout/comparator.gds spice/comparator.spice
	signoff run signoff/comparator.toml

$(EXTRACTED_CDAC): $(BUILD)/layout/cdac.gds spice/cdac.spice
	signoff run signoff/cdac.toml

example: rtl $(EXTRACTED_COMPARATOR) $(EXTRACTED_CDAC)
	mkdir -p $(EXAMPLE)
	for netlist in $(EXTRACTED_COMPARATOR) $(EXTRACTED_CDAC) $(EXAMPLE_BLOCKS); do sed '1{/^[*.]/!s/^/* /}' $$netlist; done > $(EXAMPLE)/blocks.spice
	set -- $(EXAMPLE_SETTING); { \
	  echo "* Corner $(EXAMPLE_CORNER), written by make example"; \
	  echo ".lib $(MODELS)/cornerMOSlv.lib $$1"; \
	  echo ".lib $(MODELS)/cornerRES.lib $$2"; \
	  echo ".lib $(MODELS)/cornerCAP.lib $$3"; \
	  echo ".temp $$4"; \
	  echo ".param vdd=$$5"; } > $(EXAMPLE)/corner.spice
	{ echo "set num_threads=1"; echo "set xtrtol=7"; for model in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model"; done; } > $(EXAMPLE)/.spiceinit
	ln -sfn $(CURDIR) '$(EXAMPLE)/$$root'
	rm -f $(EXAMPLE)/example.txt
	$(call minutes,$(EXAMPLE_RUN),2,\
	  cd $(EXAMPLE) && ROOT=$(CURDIR) SPICE_USERINIT_DIR=. ngspice -b $(CURDIR)/examples/sar_adc_example.sp > ngspice.log 2>&1)
	@! grep -iE "error|unable to open|mismatched|too small" $(EXAMPLE)/ngspice.log
	$(PYTHON) -m examples.example_post $(EXAMPLE)/example.txt

# Build the controller for co-simulation
rtl: $(BUILD)/rtl/sar_ctrl.vvp

$(BUILD)/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -o $@ $<

# Regenerate the capacitor array
cdac:
	$(PYTHON) tools/gen_cdac.py

# Draw the comparator and the capacitor array
layout: $(BUILD)/layout/comparator.gds $(BUILD)/layout/cdac.gds

$(BUILD)/layout/comparator.gds: layout/comparator.py
	mkdir -p $(BUILD)/layout
	$(PYTHON_EXE) layout/comparator.py $@

$(BUILD)/layout/cdac.gds: layout/cdac.py tools/gen_cdac.py
	mkdir -p $(BUILD)/layout
	$(PYTHON_EXE) layout/cdac.py $@

# Pictures of the drawn blocks for the docs
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py $(BUILD)/layout/comparator.gds doc/comparator_layout.png
	$(PYTHON_EXE) layout/plot_layout.py $(BUILD)/layout/cdac.gds doc/cdac_layout.png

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
	signoff run signoff/cdac.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Once-off runs outside CI, recorded in the design notes
crossings: rtl layout
	$(PYTHON) tools/corner_runs.py crossings converter-crossing

mismatch: rtl layout
	$(PYTHON) tools/corner_runs.py mismatch

latch-terms:
	$(PYTHON) tools/corner_runs.py latch-terms

# Shortest duty-cycled wake hold at the corners and crossings, plus one cycle
# About 10 wake-up runs of 6 CPU min for each hold tried, four at once.
.PHONY: hold-search
hold-search: rtl layout
	$(PYTHON) tools/hold_search.py -j 4

# Shortest wake hold after the PD pin's release at the same cases, plus one cycle
.PHONY: hold-search-pin
hold-search-pin: rtl layout
	$(PYTHON) tools/hold_search.py --hold pin -j 4

# Top-plate residues of one conversion at fast
residue: rtl layout
	signoff sim $(CONFIG) residue --corner fast
	@cat $(BUILD)/signoff/sar_adc.sim.residue/spec/residue/fast/post.log

# Code after a clock stop and with a slow clock, at fast
# Cycle 5 at -231 LSB and cycle 3 at -250 LSB, each with stops and slow
# clocks. signoff sim exits 1 once a case misses the row, so a run that read
# no code is caught by the loop instead.
.PHONY: clock-stop
CLOCK_STOP := $(BUILD)/clockstop
clock-stop: rtl layout
	@echo "clock-stop: 19 converter runs at fast, three at once, about 30 min"
	signoff sim $(CONFIG) clock_stop --corner fast --at k=-231 --at held=20 --at stop=30u,50u,100u,150u,175u,200u,300u -j 3 --out $(CLOCK_STOP)/mid || true
	signoff sim $(CONFIG) clock_stop --corner fast --at stop=5u,10u,15u,20u,40u -j 3 --out $(CLOCK_STOP)/full || true
	signoff sim $(CONFIG) clock_stop --corner fast --at k=-231 --at period=5u,10u,16u,20u --at stop=0 -j 3 --out $(CLOCK_STOP)/mid_slow || true
	signoff sim $(CONFIG) clock_stop --corner fast --at period=2.5u,5u,10u --at stop=0 -j 3 --out $(CLOCK_STOP)/full_slow || true
	@for set in mid full mid_slow full_slow; do \
		for run in $$(printf '%s\n' $(CLOCK_STOP)/$$set/spec/clock_stop/* | sort -V); do \
			grep -qs "clock_stop_error_lsb" $$run/post.log || { echo "$$run: no code was read"; exit 1; }; \
			echo "$$(basename $$run): $$(grep -h '^clock period\|^longest\|^input\|clock_stop_' $$run/post.log | paste -sd ' ')"; \
		done; \
	done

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
	$(PYTHON_EXE) layout/plot_layout.py $(BUILD)/layout/cdac.gds doc/cdac_layout.png

clean:
	rm -rf $(BUILD)
