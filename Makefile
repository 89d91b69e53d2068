# caystack build and checks

SHELL := bash
BUILD := build
PYTHON ?= python3

.PHONY: all rtl model test-rtl test-py typ signoff check clean

all: rtl model

# mode and self-test logic, compiled for ngspice's d_cosim
rtl: $(BUILD)/pa_ctrl.vvp

$(BUILD)/pa_ctrl.vvp: rtl/pa_ctrl.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# complex-envelope model with its sweep and two-tone driver, compiled to catch syntax early
model: $(BUILD)/model.vvp

$(BUILD)/model.vvp: model/pa_model.sv benches/model_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# self-checking logic bench in Icarus
test-rtl: $(BUILD)/pa_ctrl_tb.vvp
	vvp -n $<

$(BUILD)/pa_ctrl_tb.vvp: rtl/pa_ctrl.sv tests/pa_ctrl_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# LP core layout; the Python must have the klayout module
.PHONY: gds extracted layout layout-png
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

gds:
	$(LAYOUT_PYTHON) layout/pa_lpcore.py $(BUILD)/gds/pa_lpcore.gds

# Magic's extraction of the LP core with its fingers merged, which the benches simulate
extracted: gds
	signoff extract -D merged= signoff/lpcore.toml pa_lpcore
	$(PYTHON) tools/merge_fingers.py $(BUILD)/extracted/pa_lpcore.spice $(BUILD)/extracted/pa_lpcore.merged.spice

layout: gds extracted

layout-png: gds
	$(LAYOUT_PYTHON) layout/plot_layout.py $(BUILD)/gds/pa_lpcore.gds doc/pa_lpcore_layout.png

# peak device voltages into mismatched loads at 14 dBm, fast corners; a datasheet sweep outside CI
.PHONY: vswr
vswr: layout
	mkdir -p $(BUILD)/vswr
	for corner in ff_cold ff_hot; do \
	  signoff sim sweeps/vswr.toml load_vswr --corner $$corner --out $(BUILD)/vswr/$$corner > $(BUILD)/vswr/$$corner.log 2>&1 \
	    || { cat $(BUILD)/vswr/$$corner.log; exit 1; }; \
	  head -n 1 $(BUILD)/vswr/$$corner.log; \
	done

# datasheet curves from a sign-off run's spec folder, e.g. make datasheet-plots RUN=build/signoff/pa/spec RUN_NAME="CI run at abc1234"
.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py $(RUN) doc "$(RUN_NAME)"

# measurement scripts
test-py:
	$(PYTHON) -m pytest -q tests

# gain, output P1dB and PAE per mode at the typical corner, and the rows that tt misses
# signoff sim exits 1 for a missed row as for a failed run, so typ_table.py tells them apart from
# each run's verdicts and fails only on a run without them.
typ: rtl layout
	signoff sim signoff/pa.toml hp_sweep --corner tt > $(BUILD)/typ_hp.log 2>&1 || true
	signoff sim signoff/pa.toml lp_sweep --corner tt > $(BUILD)/typ_lp.log 2>&1 || true
	$(PYTHON) tools/typ_table.py $(BUILD)/signoff/pa.sim.hp_sweep/spec/hp_sweep/tt/post.log \
	  $(BUILD)/signoff/pa.sim.lp_sweep/spec/lp_sweep/tt/post.log $(BUILD)/typ_hp.log $(BUILD)/typ_lp.log \
	  || { cat $(BUILD)/typ_hp.log $(BUILD)/typ_lp.log; exit 1; }

# every check of the specification, at every corner, then the model's IMD3 beside the transistors'
signoff: rtl model layout
	signoff run -j 1 signoff/lpcore.toml
	signoff run signoff/pa.toml
	$(PYTHON) tools/model_gap.py $(BUILD)/signoff/pa/spec/values.csv

check: rtl model test-rtl test-py layout
	cat signoff/pending
	signoff run -j 1 signoff/lpcore.toml
	signoff run signoff/pa.toml
	$(PYTHON) tools/model_gap.py $(BUILD)/signoff/pa/spec/values.csv

clean:
	rm -rf $(BUILD)
