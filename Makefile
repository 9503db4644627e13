IVERILOG ?= iverilog
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FAST_RUN := build/signoff/ramp.sim.fast/spec/fast/tt

all: rtl

# compiled for ngspice's d_cosim (simulation="ivlng")
rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $<

# main job: the fast bench at typical, with its plot
fast: rtl
	signoff sim signoff/ramp.toml fast --corner tt
	$(PYTHON) -m measure.plot fast $(FAST_RUN)/fast.raw doc/fast_tt.png --title "fast bench, tt, schematic"

# measurement tests, then every sign-off configuration whole
test: rtl
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

.PHONY: all rtl fast test clean
