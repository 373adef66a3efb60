# grey-well

grey-well is a 16 x 16 6T SRAM macro (64 words of 4 bits) on SKY130 for a secure
microcontroller. Its array wells are biased only through a double-access bulk built-in current
sensor, after "Experimental validation of a Bulk Built-In Current Sensor for detecting
laser-induced currents" (section III), so a laser photocurrent in either well that is large
enough to upset a bitcell sets an alarm latch. The p-well rests just below its trigger, biased
from a replica of the trigger transistor, after "On the influence of triple-well technology on
laser fault injection and laser sensor efficiency" (section IV). A 4-bit trim bank sets the sensor's threshold, a
test injector fires a reference current into each well tap, and a SystemVerilog control finds
the trim code in production test. Supply is 1.62 to 1.98 V and temperature -40 to 85 C.

```
 CLK A[5:0] WE D[3:0]                       RST TRIM[3:0] INJ_P INJ_N ALARM_IN
   |                                            |
 gw_ctrl (sc_hd flops, clock phases)            |         gw_porhold -> power-up reset
   | A[5:2]      | PCHB WLEN SAE WEN SEL[3:0]   v           |
 gw_rowdec (sc_hd 4:16 and WL drivers)    +-----------------------------+
   | WL[15:0]                              | gw_bbics: MP1 legs to VDD,  |--> FLAG
 +------------------------------+  NWTAP   | poly MN1 legs to PWREF,     |--> ALARM = FLAG | ALARM_IN
 | gw_array: 16 x 16 gw_bitcell |----------| MP2/MN2, current-held latch |
 | replica column, well straps  |  PWTAP   +-----------------------------+
 | every 4 columns, DNW p-well  |----------    ^ PWREF HOLDP HOLDN HOLDR
 +------------------------------+            gw_wellbias: I_R, MNR replica of MN2, mirrors
                                             gw_injector: res_high_po legs
                                             VDD -> PWTAP (INJ_P), NWTAP -> VSS (INJ_N)
   | BL/BLB[15:0]
 gw_precharge x16, gw_colmux 4:1 x4, gw_write_driver x4, gw_sense_amp x4 -> Q[3:0]
```

Every well tap of the array goes through the sensor, with no power-grid tap. The trim code is
found once at 27 C and 1.8 V and held over temperature and supply; code 0 (every bias leg on)
is the least sensitive and code 15 the most. After reset a part runs at the code stored in its
fuses, or at 8 when it has none.

## Results

The table gives the worst figure over the five corners (tt; ss_cold at 1.62 V and -40 C;
ff_hot at 1.98 V and 85 C; sf_cold; fs_hot at 1.62 V and 85 C) of each row, in the signoff run
of `.ci/run` on a clean clone on 2026-12-25 at commit 736cf6c. The four sensor blocks are
simulated from their Magic extraction, the two cells (gw_bitcell, gw_replica_cell, drawn and
hardened) from their extraction with its substrate wiring placed on the wells, the array's well
model and the periphery from their schematics. signoff/bitcell.toml
ended in SIGNOFF PASS (DRC, LVS, write trip 0.321 V at worst against 0.2 V). In the main
configuration every row of the specification was met; one project row, the p-side hold ratio at
105 C (19.68 against 20 at ff_hot), was missed and stands in `signoff/pending` (SIGNOFF OPEN), which also holds
the parts not built yet and the CI budget, so the macro is not released. The datasheet
(doc/datasheet.rst) gives every row and the thresholds of both wells at every corner, from the
same run.

| row | limit | worst (corner) | status |
|---|---|---|---|
| detection over upset threshold, p-well | at most 0.5 | 0.152 (ss_cold) | met |
| detection over upset threshold, n-well | at most 0.5 | 0.210 (ff_hot) | met |
| flag delay, p-well | at most 20 ns | 12.69 ns (ss_cold); 11.83 ns at fs_hot | met |
| flag delay, n-well | at most 20 ns | 9.77 ns (ss_cold) | met |
| reference over upset threshold, p-well | at most 1 | 0.209 (sf_cold) | met |
| reference over upset threshold, n-well | at most 1 | 0.215 (ff_hot) | met |
| bits read wrong, both halves, every corner | 0 | 0 | met |
| false flags, both halves, and at 105 C | 0 | 0 | met |
| p-well bounce, any well node, both halves | at most 100 mV | 87.3 mV (ff_hot, inverse half) | met |
| n-well bounce, any well node, both halves | at most 100 mV | 35.4 mV (ff_hot, inverse half) | met |
| supply current at tt | at most 300 uA | 175.5 uA (178.1 uA inverse half); sc_hd cells from the kit's netlists, without junction areas or wiring, so the read path is faster and the current lower than with the cells' layout | met |
| read SNM, 30 samples a corner | at least 120 mV | 264.7 mV (sf_cold sample 18) | met |
| read access, 10 fF on each output | at most 5 ns | 3.21 ns (ss_cold); sc_hd cells from the kit's netlists, without junction areas or wiring, so the read path is faster and the current lower than with the cells' layout | met |
| alarm after power-up, 30 samples a corner; after reset | 0 | 0 | met |
| trim search at tt | 1 | 1 (code 6) | met |
| model agreement | at most 20 % | 8.1 % (sf_cold) | met |
| logic bench failures, reset unknowns | 0 | 0, 0 | met |
| flow: route violations, setup and hold slack | 0, at least 0 ns | 0; 11.61 ns; 0.103 ns | met |
| supply dip: latch set before, hit flagged after (project rows) | 1 | 1 at every corner | met |
| hardened cell (project rows): p-well slew, read upset, p-well and n-well flag | at least 10 uA/pF, 20 uA; at most 15, 10 ns | 16.9 uA/pF, 43.2 uA (sf_cold), 12.69 ns, 9.77 ns (ss_cold) | met |
| 20 ns hit over upset threshold, p-well and n-well (project rows) | at most 0.5 | 0.380, 0.329 (ss_cold) | met |
| read SNM and access of the hardened cell (project rows) | at least 180 mV; at most 3.5 ns at ss_cold | 264.7 mV; 3.21 ns; sc_hd cells from the kit's netlists, without junction areas or wiring, so the read path is faster and the current lower than with the cells' layout | met |
| p-well trip margin (project row, 30 samples a corner) | 90 to 160 mV | 99.9 to 149.8 mV | met |
| p-side hold over rest at 105 C (project row, 30 samples a corner) | at least 20 | 19.68 (ff_hot sample 23) | missed, listed |
| other sensor budgets (project rows, 30 samples a corner) | see `doc/sensor.rst` | n-well drop 386.1 mV (450) and 685.2 mV cold (700); PWREF 173.8 to 364.3 mV; p-side hold at 85 C 20.5, n-side 23.8 | met |
| stretch: detection over upset threshold, p-well | at most 0.3 | 0.152 (ss_cold) | met |

The cell was drawn to the kit's standard rules and hardened for the p-well's slew at the upset
threshold: pull-ups of 1.4 um, pass gates of 0.84 um and pull-downs of 1.26 um, 2.33 x 4.505 um
(doc/bitcell.rst). The design notes ("Revision C: the slice's load, the drawn cell and the
hardening", and "The p-well bounce with the cells' substrate wiring on the wells") give every attempt and the waveforms behind each change. The sensor's figures for
every corner are in `doc/sensor.rst`, the error model's in `doc/model.rst`, the test control's
logic bench and flow in `doc/trimctl.rst`, and the CI cost of the run in `doc/ci_cost.rst`. The
crossings chapter (`doc/crossings.rst`) was not rerun on the hardened cell.

## Setting up and running

The project needs, on the machine: GNU make, ngspice 45 with its shared library, Icarus
Verilog, KLayout, Magic and netgen (for the drawn blocks' DRC, LVS and extraction), Yosys with
read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (for the test control's
flow), Python 3 with numpy, scipy, pytest, gdstk and matplotlib (`pip install -r
requirements.txt`), the SKY130 PDK under `$PDK_ROOT` (sky130A with sky130_fd_pr and
sky130_fd_sc_hd), and `signoff`, the project's sign-off command. Only a run of `signoff` whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

```
make             # tables, test control, sensor and cell layouts, then every bench of the main configuration at tt, and its table
make test        # what CI runs: unit tests, then signoff run on each configuration in signoff/, then signoff/pending
make flow        # the stock OpenROAD flow of the test control alone
make crossings   # the hit bench once at six crossings outside the locked corners, not in CI (doc/crossings.rst)
make waves       # the datasheet's plot of a write and a read with both wells
make datasheet   # the datasheet's tables and plots from the signoff run in build/signoff/grey-well
make loads       # the array's well loads (gw_cell_load, gw_array_load, gw_well_strip) from the drawn cell
make sweep       # the bitcell sizing sweep behind the hardened cell, not in CI (doc/bitcell.rst)
```

`make` builds what its benches simulate (the sizing tables, the test control, the GDS of the
four drawn sensor blocks and the two drawn cells, and the cells' array netlists: `signoff extract`
of each cell with its substrate wiring moved onto the wells by `tools/cell_substrate.py`), runs every bench of `signoff/grey-well.toml` once at tt without
mismatch samples (the checkerboard half also at 105 C, for a stretch row), and prints its table
whether or not every row is met. It fails when the run wrote no table or left a row not
measured, and names those rows. On a fresh clone at commit 736cf6c (empty HOME) it printed the
tt table with every row met and ended with exit 0 after 21 minutes, with `JOBS=7` from
`tools/jobs.py` on 8 cores and nothing else running; its longest runs are the two pattern
halves.

`JOBS`, the number of simulations that signoff runs at once, is by default the smaller of the
cores and the number of whole-macro runs (about 2.2 GB each, 3 GB allowed) that the free memory
holds (`tools/jobs.py`); `make test` uses the same count. `make test` runs every corner and sample,
as CI does (doc/ci_cost.rst gives the last run's time and cost).

`.ci/run` installs the Python packages (and the simulators from Debian where the machine lacks
them) and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one hand-written subcircuit a block; leaf blocks are listed in `signoff/grey-well.toml` |
| benches/ | ngspice decks of the benches |
| tools/ | the sizing-table generator, the bitcell sizing sweep, the hit bench (which runs ngspice as a shared library), the memory-bench generator, the layout scripts of the sensor and the cells (`make gds`, `make picture`), the cells' array netlists from their extraction (`make gds`), the well-load generator (`make loads`), the logic bench, the flow script (`make flow`), the crossings configuration, the datasheet generators and the CI cost table |
| model/ | the error model of the p-well threshold and its bench |
| flow/ | the stock flow's configuration, constraints and slack report of gw_trimctl |
| rtl/ | gw_trimctl, the production-test control |
| signoff/ | the three configurations (grey-well, the macro; sensor, the drawn sensor blocks; bitcell, the drawn cells), the locked limits and the list of open items |
| tests/ | unit tests of the measurement code, tests/logic for the Icarus benches of gw_trimctl, tests/cases for own inputs, tests/faults for planted faults |
| doc/ | block descriptions, the design review table and the design-failure notes |
