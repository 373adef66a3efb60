PYTHON ?= python3
# a python with the klayout module, for the layout picture
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables rtl gds picture benches flow pytest typical test clean

all: typical

tables: build/tables/gmid.csv

build/tables/gmid.csv: tools/tables.py
	$(PYTHON) tools/tables.py --out build/tables

rtl: build/rtl/gw_trimctl.vvp

build/rtl/gw_trimctl.vvp: rtl/gw_trimctl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

gds:
	$(PYTHON) tools/draw_sensor.py --out build/gds

picture: gds
	$(KLAYOUT_PYTHON) tools/layout_png.py build/gds doc/sensor_layout.png

benches:
	$(PYTHON) tools/write_memory_benches.py half 0 > benches/pattern.sp
	$(PYTHON) tools/write_memory_benches.py half 1 > benches/pattern_inverse.sp
	$(PYTHON) tools/write_memory_benches.py access > benches/access.sp

flow:
	$(PYTHON) tools/flow.py

pytest:
	$(PYTHON) -m pytest -q tests

# signoff sim exits non-zero when a row misses; the table is printed either way, and the job fails
# only when the run wrote no table
typical: tables rtl
	rm -rf build/signoff/grey-well.sim.*
	status=0; $(SIGNOFF) sim signoff/grey-well.toml hit pattern pattern_inverse access snm powerup trim sensor \
	    --corner tt --samples 0 -j $(JOBS) || status=$$?; \
	table=$$(ls build/signoff/grey-well.sim.*/spec/table.md 2>/dev/null | head -1); \
	if [ -z "$$table" ]; then echo "signoff sim wrote no table (exit $$status)" >&2; exit 1; fi; \
	cat "$$table"; \
	if [ $$status -ne 0 ]; then echo "signoff sim exit $$status: the rows above marked as missed are not met"; fi

test: tables rtl gds pytest
	status=0; for config in $(RUNS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
