PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build cal logic test pytest signoff pending clean

all: build

build: build/cal_engine.vvp

build/cal_engine.vvp: rtl/cal_pkg.sv rtl/cal_engine.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

build/cal_engine_tb.vvp: rtl/cal_pkg.sv rtl/cal_engine.sv tb/cal_engine_tb.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

logic: build/cal_engine_tb.vvp
	vvp -n $<

cal: build
	signoff sim signoff/biquad.toml cal --corner tt --samples 0

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
