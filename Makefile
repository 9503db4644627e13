IVERILOG ?= iverilog
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FAST_RUN := build/signoff/ramp.sim.fast/spec/fast/tt

all: rtl

# pinned python packages of the measurement code and its tests
python: build/python.stamp

build/python.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# compiled for ngspice's d_cosim (simulation="ivlng")
rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $<

# drawn core cell and its picture
layout: build/layout/ramp_core.gds

build/layout/ramp_core.gds: layout/ramp_core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/ramp_core.py

# magic's extraction of the drawn core, with its fingers merged for simulation
extracted: build/extracted/ramp_core_merged.spice

build/extracted/ramp_core_merged.spice: build/layout/ramp_core.gds layout/merge_fingers.py $(wildcard circuit/*.spice)
	signoff extract signoff/ramp_core.toml ramp_core -D merged= --to build/extracted/magic
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/ramp_core.spice $@

# main job: the fast bench at typical, with its plot
fast: rtl python extracted
	signoff sim signoff/ramp.toml fast --corner tt
	$(PYTHON) -m measure.plot fast $(FAST_RUN)/fast.raw doc/fast_tt.png --title "fast bench, tt, extracted core"

# measurement tests, then every sign-off configuration whole
test: rtl python extracted
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

# block benches at the crossings of the specification's ranges, outside CI
CROSSING_JOBS ?= 2

crossings: rtl
	rm -rf build/crossings
	$(MAKE) -k -j$(CROSSING_JOBS) $$($(PYTHON) doc/crossings.py --list)
	$(PYTHON) doc/crossings.py build/crossings doc/crossings.rst

# a run that fails is kept in its log and listed as failed in doc/crossings.rst
build/crossings/%.log:
	mkdir -p $(@D)
	signoff sim bench/crossings.toml $(*D) --corner $(*F) --schematic --out build/crossings/$* > $@.part 2>&1; echo "exit status $$?" >> $@.part
	mv $@.part $@

clean:
	rm -rf build

.PHONY: all rtl python layout extracted fast test crossings clean
