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

# measurement scripts
test-py:
	$(PYTHON) -m pytest -q tests

# gain, output P1dB and PAE per mode at the typical corner
typ: rtl
	signoff sim signoff/pa.toml hp_sweep --corner tt > $(BUILD)/typ_hp.log 2>&1 || { cat $(BUILD)/typ_hp.log; exit 1; }
	signoff sim signoff/pa.toml lp_sweep --corner tt > $(BUILD)/typ_lp.log 2>&1 || { cat $(BUILD)/typ_lp.log; exit 1; }
	$(PYTHON) tools/typ_table.py $(BUILD)/signoff/pa.sim.hp_sweep/spec/hp_sweep/tt/post.log $(BUILD)/signoff/pa.sim.lp_sweep/spec/lp_sweep/tt/post.log

# every check of the specification, at every corner
signoff: rtl
	signoff run signoff/pa.toml

check: rtl test-rtl test-py
	cat signoff/pending
	signoff run signoff/pa.toml

clean:
	rm -rf $(BUILD)
