PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ss_cold_rc_typical,ff_hot_1v7,ss_hot_rc_low,ff_cold_rc_high,tt_cold_rc_low
MISMATCH_RUN := signoff sim signoff/biquad.toml cal --corner ss_cold,ff_hot --samples 10 -j 6 --out build/mismatch
CROSSING_RUN := signoff sim benches/crossings.toml opamp comparator bias cal --corner $(CROSSINGS) --samples 0 --out build/crossings
EARLY_RUN := signoff sim benches/crossings.toml cal_early --corner tt --samples 0 --out build/crossings_early
SCHEMATIC_RUN := signoff sim signoff/biquad.toml cal thd q noise stb --corner tt,ss_cold,ff_hot --schematic -j 6 --out build/schematic

.PHONY: all build deps layout layout-png cal logic test pytest signoff pending mismatch crossings schematic clean

all: build

build: build/cal_engine.vvp layout

layout: build/gds/rc_array.gds

build/gds/rc_array.gds: $(wildcard layout/*.py) | deps
	$(PYTHON) layout/rc_array.py $@

# the committed picture of the array, remade from the script
layout-png: build/gds/rc_array.gds
	$(PYTHON) layout/rc_array.py --png doc/rc_array.png $<

build/cal_engine.vvp: rtl/cal_pkg.sv rtl/cal_engine.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

build/cal_engine_tb.vvp: rtl/cal_pkg.sv rtl/cal_engine.sv tb/cal_engine_tb.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

logic: build/cal_engine_tb.vvp
	vvp -n $<

# signoff prints a bench's figures only when it ends, so the bench's own log is followed while it runs
CAL_LOG := build/cal/spec/cal/tt/command.log

cal: build deps
	@rm -rf build/cal
	@signoff sim signoff/biquad.toml cal --corner tt --samples 0 --out build/cal & sim=$$!; \
	for poll in $$(seq 300); do [ -f $(CAL_LOG) ] && break; kill -0 $$sim 2>/dev/null || break; sleep 1; done; \
	[ -f $(CAL_LOG) ] && tail --pid=$$sim -n +1 -f $(CAL_LOG); wait $$sim

pytest: build deps
	$(PYTHON) -m pytest -q tests

signoff: build deps
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

test: pytest signoff pending

# records outside CI, failures included
mismatch: build deps
	mkdir -p results
	{ echo "\$$ $(MISMATCH_RUN)"; $(MISMATCH_RUN); } 2>&1 | tee results/mismatch.txt

crossings: build deps
	mkdir -p results
	{ echo "\$$ $(CROSSING_RUN)"; $(CROSSING_RUN); echo "\$$ $(EARLY_RUN)"; $(EARLY_RUN); } 2>&1 | tee results/crossings.txt

schematic: build deps
	mkdir -p results
	{ echo "\$$ $(SCHEMATIC_RUN)"; $(SCHEMATIC_RUN); } 2>&1 | tee results/schematic.txt

clean:
	rm -rf build
