PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables rtl benches pytest typical test clean

all: typical

tables: build/tables/gmid.csv

build/tables/gmid.csv: tools/tables.py
	$(PYTHON) tools/tables.py --out build/tables

rtl: build/rtl/gw_trimctl.vvp

build/rtl/gw_trimctl.vvp: rtl/gw_trimctl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

benches:
	$(PYTHON) tools/write_memory_benches.py half 0 > benches/pattern.sp
	$(PYTHON) tools/write_memory_benches.py half 1 > benches/pattern_inverse.sp
	$(PYTHON) tools/write_memory_benches.py access > benches/access.sp

pytest:
	$(PYTHON) -m pytest -q tests

typical: tables rtl
	$(SIGNOFF) sim signoff/grey-well.toml hit pattern access snm powerup trim --corner tt --samples 0
	cat build/signoff/grey-well.sim.*/spec/table.md

test: tables rtl pytest
	status=0; for config in $(RUNS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
