PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := rc_array opamp
MERGE_CHECK := signoff sim signoff/opamp.toml opamp --corner ss_cold --samples 0
CROSSINGS := ss_cold_rc_typical,ff_hot_1v7,ss_hot_rc_low,ff_cold_rc_high,tt_cold_rc_low,tt_hot_rc_high
MISMATCH_RUN := signoff sim signoff/biquad.toml cal --corner tt,ss_cold,ff_hot --samples 10 -j 8 --out build/mismatch
CROSSING_RUN := signoff sim benches/crossings.toml opamp comparator bias cal --corner $(CROSSINGS) --samples 0 -j 8 --out build/crossings
EARLY_RUN := signoff sim benches/crossings.toml cal_early --corner tt --samples 0 --out build/crossings_early
# each sample's latched code and corner, which the summary gives only as a range
SAMPLE_FIGURES = for log in $$(ls -v $(1)/spec/cal/*/command.log); do echo "$$(basename $$(dirname $$log)): $$(grep -E '^(code|corner_err_pct) = ' $$log | tr '\n' ' ')"; done
YIELD_RUN := signoff sim benches/yield.toml model_inputs --corner tt,ss_cold,ff_hot --samples 10 -j 8 --out build/yield
YIELD_SWEEP := $(PYTHON) -m biquad.yieldsweep build/yield
SCHEMATIC_RUN := signoff sim signoff/biquad.toml cal thd q noise stb --corner tt,ss_cold,ff_hot --schematic -j 6 --out build/schematic
RESPONSE_RUN := signoff sim signoff/biquad.toml model --corner tt --samples 0 --out build/response
SPECTRA_RUN := signoff sim signoff/biquad.toml thd noise --corner tt --samples 0 -j 2 --out build/spectra

.PHONY: all build deps layout layout-png cal logic flow test pytest merge-check signoff pending mismatch crossings schematic spectra response datasheet yield clean

all: build

build: build/cal_engine.vvp layout

layout: $(DRAWN:%=build/merged/%.spice)

# Magic's netlist is taken from signoff's pex check, because signoff extract writes none for a layout that fails
# LVS, and a planted layout fault must still be simulated. -D extracted= keeps the merged netlist out of it.
build/gds/%.gds build/fingers/%.spice build/merged/%.spice: layout/%.py layout/primitives.py layout/merge.py signoff/%.toml | deps
	$(PYTHON) layout/$*.py build/gds/$*.gds
	signoff run signoff/$*.toml --only pex -D extracted= --out build/extract/$*
	mkdir -p build/fingers build/merged
	cp build/extract/$*/netlists/$*.spice build/fingers/$*.spice
	$(PYTHON) layout/merge.py build/fingers/$*.spice build/merged/$*.spice

# the committed pictures, remade from the scripts
layout-png: build/gds/rc_array.gds build/gds/opamp.gds
	$(PYTHON) layout/rc_array.py --png doc/rc_array.png build/gds/rc_array.gds
	$(PYTHON) layout/opamp.py --png doc/opamp.png build/gds/opamp.gds

build/cal_engine.vvp: rtl/cal_pkg.sv rtl/cal_engine.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

build/cal_engine_tb.vvp: rtl/cal_pkg.sv rtl/cal_engine.sv tb/cal_engine_tb.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

logic: build/cal_engine_tb.vvp
	$(PYTHON) -m biquad.vectors build/engine_vectors.txt
	vvp -n $< +vectors=build/engine_vectors.txt

flow:
	$(PYTHON) flow/run.py build/flow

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

# the op-amp bench on the merged netlist against the finger-by-finger one; logs sit beside the run folders,
# which signoff empties first
merge-check: build deps
	mkdir -p build/merge_check
	$(MERGE_CHECK) --out build/merge_check/merged | tee build/merge_check/merged.log
	$(MERGE_CHECK) -D extracted=build/fingers/{cell}.spice --out build/merge_check/fingers | tee build/merge_check/fingers.log
	$(PYTHON) -m biquad.mergecheck opamp build/merge_check/merged.log build/merge_check/fingers.log

test: pytest merge-check signoff pending

# records outside CI, failures included
mismatch: build deps
	mkdir -p results
	{ echo "\$$ $(MISMATCH_RUN)"; $(MISMATCH_RUN); echo "per sample:"; $(call SAMPLE_FIGURES,build/mismatch); } 2>&1 | tee results/mismatch.txt

crossings: build deps
	mkdir -p results
	{ echo "\$$ $(CROSSING_RUN)"; $(CROSSING_RUN); echo "\$$ $(EARLY_RUN)"; $(EARLY_RUN); } 2>&1 | tee results/crossings.txt

yield: build deps
	mkdir -p results
	{ echo "\$$ $(YIELD_RUN)"; $(YIELD_RUN); echo "\$$ $(YIELD_SWEEP)"; $(YIELD_SWEEP); } 2>&1 | tee results/yield.txt

schematic: build deps
	mkdir -p results
	{ echo "\$$ $(SCHEMATIC_RUN)"; $(SCHEMATIC_RUN); } 2>&1 | tee results/schematic.txt

# the log sits beside the run folder, because signoff empties that folder first
spectra: build deps
	mkdir -p results
	{ echo "\$$ $(SPECTRA_RUN)"; $(SPECTRA_RUN); } 2>&1 | tee build/spectra.log
	$(PYTHON) -m biquad.spectra build/spectra.log results

# the filter's AC at every code, as the model bench simulates it
response: build deps
	mkdir -p results
	$(RESPONSE_RUN) 2>&1 | tee build/response.log
	netlist=$$($(PYTHON) -m biquad.plots netlist build/response.log) && \
	{ echo "# $$ $(RESPONSE_RUN) ($$netlist)"; cat build/response/spec/model/tt/ac_codes.csv; } > results/ac_tt.csv

# the datasheet's plots, from the committed records alone
datasheet: layout-png deps
	$(PYTHON) -m biquad.plots ac results/ac_tt.csv doc/ac_response.png
	$(PYTHON) -m biquad.plots corner results/mismatch.txt doc/calibrated_corner.png --nominal results/crossings.txt
	$(PYTHON) -m biquad.plots thd results/thd_spectrum.csv doc/thd_spectrum.png
	$(PYTHON) -m biquad.plots noise results/noise_spectrum.csv doc/noise_spectrum.png

clean:
	rm -rf build
