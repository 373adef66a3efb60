PYTHON ?= python3
# a python with the klayout module, for the layout picture
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
# simulations at once: one a core, as many as the free memory holds at a macro run's peak
JOBS ?= $(shell $(PYTHON) tools/jobs.py)
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
# every bench of the main configuration, for the typical run
BENCHES = $(shell $(PYTHON) -c 'import tomllib; print(*(b["name"] for b in tomllib.load(open("signoff/grey-well.toml", "rb"))["bench"]))')

.PHONY: all tables rtl gds loads sweep picture benches flow waves datasheet pytest jobs typical test crossings clean

all: typical

tables: build/tables/gmid.csv

build/tables/gmid.csv: tools/tables.py
	$(PYTHON) tools/tables.py --out build/tables

rtl: build/rtl/gw_trimctl.vvp

build/rtl/gw_trimctl.vvp: rtl/gw_trimctl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the cells' array netlists: Magic's extraction of each cell with its substrate wiring on the wells
gds:
	$(PYTHON) tools/draw_sensor.py --out build/gds
	$(PYTHON) tools/draw_cell.py --out build/gds
	$(SIGNOFF) extract signoff/bitcell.toml gw_bitcell gw_replica_cell
	$(PYTHON) tools/cell_substrate.py --dims build/gds --extracted build/extracted --out build/extracted/array

# the array's well loads from the drawn cell; the netlists are committed, and pytest checks them
loads: gds
	$(PYTHON) tools/well_loads.py --dims build/gds/gw_bitcell.dims.json --out netlist

# the bitcell sizing sweep behind the hardened cell, outside CI (about 20 core-minutes)
sweep:
	$(PYTHON) tools/cell_sweep.py --out build/sweep --jobs $(JOBS)

picture: gds
	$(KLAYOUT_PYTHON) tools/layout_png.py build/gds doc/sensor_layout.png
	$(KLAYOUT_PYTHON) tools/layout_png.py build/gds doc/cell_layout.png gw_bitcell gw_replica_cell --gap 1 --size 700x600 --hide 81/53 --hide 235/4

benches:
	$(PYTHON) tools/write_memory_benches.py half 0 > benches/pattern.sp
	$(PYTHON) tools/write_memory_benches.py half 1 > benches/pattern_inverse.sp
	$(PYTHON) tools/write_memory_benches.py access > benches/access.sp

flow:
	$(PYTHON) tools/flow.py

# the datasheet's pattern plot, from its own short run of the pattern deck's circuit
waves: tables gds
	$(PYTHON) tools/waves.py --out doc

# the datasheet's tables and plots, from the signoff run in RUN (make test leaves one)
RUN ?= build/signoff/grey-well
RUN_NAME ?= the signoff run in $(RUN)
datasheet:
	$(PYTHON) tools/datasheet.py $(RUN) "$(RUN_NAME)" --out doc

pytest:
	$(PYTHON) -m pytest -q tests

jobs:
	@case "$(JOBS)" in ''|*[!0-9]*) echo "no count of simulations to run at once (JOBS='$(JOBS)')" >&2; exit 1;; esac

# signoff sim exits non-zero when a row misses; the table is printed either way. The job fails
# when the run wrote no table or left a row not measured.
typical: tables rtl gds jobs
	rm -rf build/signoff/grey-well.sim.*
	status=0; $(SIGNOFF) sim signoff/grey-well.toml $(BENCHES) \
	    --corner tt --samples 0 -j $(JOBS) || status=$$?; \
	table=$$(ls build/signoff/grey-well.sim.*/spec/table.md 2>/dev/null | head -1); \
	if [ -z "$$table" ]; then echo "signoff sim wrote no table (exit $$status)" >&2; exit 1; fi; \
	cat "$$table"; \
	if grep -q "not measured" "$$table"; then \
	    echo "rows not measured, with the reasons in the logs under $$(dirname $$table):" >&2; \
	    grep "not measured" "$$table" | cut -d'|' -f2 >&2; exit 1; fi; \
	if [ $$status -ne 0 ]; then echo "signoff sim exit $$status: the rows above marked as missed are not met"; fi

test: tables rtl gds pytest jobs
	status=0; for config in $(RUNS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# The hit bench once at every crossing of tools/crossings.toml, outside CI. A missed row is printed
# and listed in signoff/pending by hand; a row not measured fails the target.
CROSSINGS = $(shell $(PYTHON) -c 'import tomllib; print(",".join(c["name"] for c in tomllib.load(open("tools/crossings.toml", "rb"))["corner"]))')
CROSSING_JOBS ?= 6

crossings: tables rtl gds
	rm -rf build/crossings
	mkdir -p build
	status=0; $(SIGNOFF) sim tools/crossings.toml hit --corner $(CROSSINGS) --samples 0 \
	    --out build/crossings -j $(CROSSING_JOBS) > build/crossings.log 2>&1 || status=$$?; \
	cat build/crossings.log; \
	table=build/crossings/spec/table.md; \
	if [ ! -f $$table ]; then echo "signoff sim wrote no table (exit $$status)" >&2; exit 1; fi; \
	cat $$table; \
	if grep -q "not measured" $$table; then \
	    echo "rows not measured, with the reasons in the logs under build/crossings:" >&2; \
	    grep "not measured" $$table | cut -d'|' -f2 >&2; exit 1; fi; \
	if [ $$status -ne 0 ]; then echo "signoff sim exit $$status: the rows above marked as missed are not met"; fi

clean:
	rm -rf build
