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

# the analog macro, its abstract and its picture
layout: build/layout/ramp_analog.gds

build/layout/ramp_analog.gds: $(wildcard layout/*.py)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/ramp_analog.py

# magic's extraction of the macro, with its fingers merged for simulation
extracted: build/extracted/ramp_analog_merged.spice

build/extracted/ramp_analog_merged.spice: build/layout/ramp_analog.gds layout/merge_fingers.py $(wildcard circuit/*.spice)
	signoff extract signoff/ramp_analog.toml ramp_analog -D merged= --to build/extracted/magic
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/ramp_analog.spice $@

# main job: the fast bench at typical, with its plot
fast: rtl python extracted
	signoff sim signoff/ramp.toml fast --corner tt
	$(PYTHON) -m measure.plot fast $(FAST_RUN)/fast.raw doc/fast_tt.png

# every sign-off configuration whole, and the measurement tests. The generator's configuration
# starts first. The tests and the other configurations wait until its slow_powerup run has started
# and its simulators leave three cores free, because from then on the few long runs are the last to
# end and leave the other cores idle. Their reports follow once all have ended.
OTHER_CONFIGS := $(filter-out signoff/ramp.toml,$(CONFIGS))

test: rtl python extracted
	@mkdir -p build/logs && rm -f build/logs/*.status && rm -rf build/signoff/ramp/spec/slow_powerup
	@signoff run signoff/ramp.toml & generator=$$!; \
	( sleep 10; \
	  idle=$$(( $$(nproc) > 4 ? $$(nproc) - 3 : 1 )); \
	  while kill -0 $$generator 2>/dev/null && { [ ! -d build/signoff/ramp/spec/slow_powerup ] || \
	        [ $$(cat /proc/[0-9]*/comm 2>/dev/null | grep -cxE 'ngspice|vvp') -gt $$idle ]; }; do sleep 5; done; \
	  ($(PYTHON) -m pytest -q tests > build/logs/pytest.log 2>&1; echo $$? > build/logs/pytest.status) & \
	  for config in $(OTHER_CONFIGS); do \
	      name=$$(basename $$config .toml); \
	      (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	  done; \
	  wait ) & others=$$!; \
	wait $$generator; status=$$?; wait $$others; \
	for name in pytest $(notdir $(OTHER_CONFIGS:.toml=)); do \
	    echo "== $$name"; cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || { echo "$$name failed"; status=1; }; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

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

# stock OpenROAD flow of the sequencer, its slack and its netlist in the sequencer's bench, then the
# phase timing record from its OpenSTA reports. The record is written even when the flow's own
# comparison with it failed, so that a missing or stale record can be renewed. Outside signoff the
# routed netlist's testbench runs the model with a recorded parameter file of tt.
MODEL_PARAMS ?= $(CURDIR)/tests/cases/model/params_tt.txt

flow:
	MODEL_PARAMS=$(MODEL_PARAMS) flow/run.sh build/flow; status=$$?; \
	[ -s build/flow/sta_slow.log ] && [ -s build/flow/sta_fast.log ] && \
	$(PYTHON) flow/phase_timing.py write circuit/phase_timing.spice build/flow/sta_slow.log build/flow/sta_fast.log && \
	exit $$status

# datasheet tables, README's results table and plots from the runs that make test left; simulates
# nothing, and stops unless both runs signed off
RUNS ?= build/signoff
PLOT := $(PYTHON) -m measure.plot

datasheet: python
	$(PYTHON) doc/datasheet_tables.py $(RUNS)/ramp $(RUNS)/ramp_analog
	$(PLOT) fast $(RUNS)/ramp/spec/fast/tt/fast.raw doc/fast_tt.png
	$(PLOT) inl $(RUNS)/ramp/spec/fast/tt/fast.raw doc/inl_fast_tt.png --codes 1024 --low 0.02 --high 0.98
	$(PLOT) inl $(RUNS)/ramp/spec/slow/tt/slow.raw doc/inl_slow_tt.png --codes 4096 --low 0 --high 1
	$(PLOT) endpoints $(RUNS)/ramp/spec/slow_powerup/tt/slow_powerup.raw doc/powerup_slow_tt.png
	$(PLOT) drift $(RUNS)/ramp/spec/drift/tt/drift/endpoints.txt doc/drift_tt.png

clean:
	rm -rf build

.PHONY: all rtl python layout extracted fast test crossings flow datasheet clean
