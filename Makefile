# caystack build and checks

SHELL := bash
BUILD := build
PYTHON ?= python3

.PHONY: all rtl test-rtl test-py typ signoff check clean

all: rtl

# mode and self-test logic, compiled for ngspice's d_cosim
rtl: $(BUILD)/pa_ctrl.vvp

$(BUILD)/pa_ctrl.vvp: rtl/pa_ctrl.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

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

# measurement scripts
test-py:
	$(PYTHON) -m pytest -q tests

# gain, output P1dB and PAE per mode at the typical corner
typ: rtl
	signoff sim signoff/pa.toml hp_sweep --corner tt > $(BUILD)/typ_hp.log 2>&1 || { cat $(BUILD)/typ_hp.log; exit 1; }
	signoff sim signoff/pa.toml lp_sweep --corner tt > $(BUILD)/typ_lp.log 2>&1 || { cat $(BUILD)/typ_lp.log; exit 1; }
	$(PYTHON) tools/typ_table.py $(BUILD)/signoff/pa.sim.hp_sweep/spec/hp_sweep/tt/post.log $(BUILD)/signoff/pa.sim.lp_sweep/spec/lp_sweep/tt/post.log

# every check of the specification, at every corner
signoff: rtl layout
	signoff run -j 1 signoff/lpcore.toml
	signoff run signoff/pa.toml

check: rtl test-rtl test-py layout
	cat signoff/pending
	signoff run -j 1 signoff/lpcore.toml
	signoff run signoff/pa.toml

clean:
	rm -rf $(BUILD)
