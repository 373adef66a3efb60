grey-well datasheet
===================

grey-well is a 64-word by 4-bit synchronous 6T SRAM macro (a 16 x 16 array) on SKY130 for a
secure microcontroller. Every well of the array is biased only through a double-access bulk
built-in current sensor, after "Experimental validation of a Bulk Built-In Current Sensor for
detecting laser-induced currents" (section III), with the p-well pre-biased just below its
trigger after "On the influence of triple-well technology on laser fault injection and laser
sensor efficiency" (section IV). A laser photocurrent in either well that is large enough to
upset a bitcell sets an alarm latch. A 4-bit trim bank sets the sensor's threshold, a test
injector fires a reference current into each well tap, and a production-test control
(``gw_trimctl``) finds the trim code on the tester.

Every figure below names the run that made it and whether it comes from the schematic, the
extracted layout or the model. In the runs quoted here the four sensor blocks (``gw_wellbias``,
``gw_bbics``, ``gw_porhold``, ``gw_injector``) and the two cells (``gw_bitcell``,
``gw_replica_cell``) are simulated from their Magic extraction, and the array's well model, the
periphery and the control logic from their schematics. The macro is not signed off
while any row stands in ``signoff/pending``.

Pins
----

.. list-table:: Macro pins (``gw_macro``)
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CLK
     - in
     - clock; inputs are registered on its rising edge, precharge while it is low
   * - A[5:0]
     - in
     - word address; A[5:2] select the row and A[1:0] the column in each group of four
   * - WE
     - in
     - write enable, high for a write
   * - D[3:0]
     - in
     - write data
   * - Q[3:0]
     - out
     - read data, held until the next read; after a write Q is not defined
   * - RST
     - in
     - clears the sensor's latch (FLAG and the sensor's part of ALARM), active high
   * - TRIM[3:0]
     - in
     - trim code from ``gw_trimctl``; leg k is on while TRIMk is low
   * - INJ_P, INJ_N
     - in
     - injector enables, a reference current into the p-well and out of the n-well
   * - ALARM_IN
     - in
     - alarm chain input from another sensor
   * - FLAG
     - out
     - the sensor's own latch, high on a detected hit
   * - ALARM
     - out
     - FLAG or ALARM_IN
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

``gw_trimctl`` drives TRIM, INJ_P, INJ_N and RST from the test clock. Its pins, the stored code
(CODE_IN, CODE_VALID) and its status outputs (CODE, DONE, FAIL, FLAG_AT_ENTRY) are listed in the
production test control document.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply VDD
     - 1.62 to 1.98 V
   * - junction temperature
     - -40 to 85 C
   * - memory clock
     - up to 50 MHz, 50 % duty cycle
   * - test clock of ``gw_trimctl``
     - 40 MHz
   * - trim search conditions
     - 27 C and 1.8 V, once on the tester
   * - supply ramp at power-up
     - 1 us to 1 ms
   * - load on each output (Q[3:0], FLAG, ALARM)
     - 10 fF, as the memory testbenches load them; read access is given at this load

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistors and
capacitors), ff_hot (1.98 V, 85 C, low resistors and capacitors), sf_cold (1.62 V, -40 C) and
fs_hot (1.62 V, 85 C).

Operation
---------

A cycle starts at the rising edge of CLK, which registers A, WE and D. While CLK is high the
precharge is off, one word line opens, and a replica bit line closes it again and fires the
sense amplifiers. While CLK is low every bit line is precharged. The benches change the inputs at
the falling edge of CLK, half a period before the edge that registers them. Setup and hold times
of the input registers are not characterised.

The sensor needs no clock. At rest the p-well sits at PWREF, 0.1 to 0.45 V above VSS depending
on corner, and the n-well at VDD. A hit current that lifts the p-well or pulls the n-well past its
trigger sets the latch, and FLAG and ALARM rise. The latch holds until RST, or until a power-up
or a supply dip resets it. ALARM_IN is passed to ALARM without touching the latch.

Trim code 0 is the least sensitive (every leg on) and code 15 the most sensitive (the base leg
only). A part runs at its stored code when CODE_VALID is high at reset, and at code 8 otherwise.

Figures
-------

The rows of the specification and of the project, each with its worst figure, the corner or
sample where it occurs and the netlist it was taken from, are generated from one signoff run by
``tools/datasheet.py`` (``make datasheet``). The same run gives the detection thresholds of
both wells before trim (code 8) and after trim (the held code) at every corner, the upset
thresholds of the hit cell, and their ratio. The hit bench finds the held code at the corner's
process with 27 C and 1.8 V and then measures at the corner's temperature and supply, so the
thresholds include the drift of a part trimmed once on the tester.

.. include:: datasheet_figures.rst

.. figure:: datasheet_ratio.png

   Detection threshold over the hit cell's upset threshold after trim, both wells, every corner
   (extracted sensor blocks, schematic array; run named in the tables above).

.. figure:: datasheet_thresholds.png

   Detection threshold at code 8 and at the held code, both wells, every corner (same run).

.. figure:: datasheet_pattern.png

   A write and a read of address 5 in the pattern run's circuit at tt, with the excursion of the
   p-well and n-well at their taps and at every strap-span centre (``make waves`` at commit
   e9e5aa9, one ``signoff sim`` run at tt, schematic array, extracted sensor blocks).

Error model
-----------

The error model (the error model document, ``model/``) gives the p-well's detection threshold
against trim code from block simulations at each corner: the return resistance R_leg(code) +
Z_ref, the well capacitance C_pw, the trip margin from the replica's form, the latch's charge,
and the spread of the trip margin over fixed-seed mismatch samples. Its noise is an estimate
from ``.noise`` of the well current at PWTAP, because ngspice has no periodic noise analysis and
its devices are silent in transient. The table above compares the model's threshold with one
transistor threshold at the held code and gives the missed-detection probability p_miss for a
hit at the read upset threshold, which is an upper bound taken at twice the transistor threshold
wherever no read at that amplitude upset the cell. The n-well is not modelled; its upset
threshold is 6 to 30 times the p-well's.

Supply dip
----------

A dip of VDD to 1.0 V for 1 us trips gw_porhold at every corner. The latch is reset, so a
standing alarm is cleared, and the sensor stays blind while the power-up hold runs after VDD is
back (the blind window in the table above). A dip to 1.2 V trips the hold only at the slow
corner. A system that must keep an alarm through a supply dip has to capture ALARM outside the
macro. During the hold, a hit can drive FLAG high for the length of its pulse without setting
the latch, so ALARM must not be read as an edge.

Production test
---------------

The tester powers the part at 27 C and 1.8 V, releases the control's reset and raises TEST. The
control checks that FLAG is low, steps the code from 0 to 15, fires the p-well reference pulse
(50 ns) and then the n-well reference pulse at each code with a sensor reset before and after
each, and holds the first code at which both pulses set FLAG. The search takes at most 36
test-clock cycles a code, about 14.8 us for all sixteen codes. When DONE rises the tester reads
CODE and FAIL, writes CODE into the part's fuses or OTP, and drops TEST. The control then passes
through a clear state: TRIM goes to the held code, the sensor is reset for four cycles, and no
injector pulse is fired once TEST has fallen.

FAIL with code 15 means that no code flagged both reference pulses, or that FLAG was already
high before a pulse. FLAG_AT_ENTRY tells the second case from a standing alarm that was present
when TEST rose. A part that fails is rejected. The reference currents lie below the hit cell's
upset threshold at every corner (rows ``ref_below_upset_pwell`` and ``ref_below_upset_nwell``),
so the held code detects every hit that can upset a cell with the margin of the ratio rows.

One transistor run of the search at tt (row ``trim_search``) drives ``gw_trimctl`` in Icarus
against the transistor sensor and slice through ngspice's ``d_cosim``. The hit bench's own
search bisects the codes instead of walking them, since a code above a flagging one flags too,
and reaches the same first code where flagging is monotonic in the code, as it is by
construction. Where the two held codes differ, the datasheet's held code is the one of the trim
search, because that is the procedure the tester runs. In the clean-clone CI run at 736cf6c both
held code 6 at tt (extracted sensor blocks and cells); the trim search took 6.76 us. The hit bench's search
steps follow the control's counts (four cycles after a pulse before the sample, four of reset and
eight of settling). Over the five corners the hit bench held codes 3 (ff_hot, fs_hot) to 10
(ss_cold) in the same run, so the search stays two or more codes inside either end of the range;
the six crossings of the crossings chapter were not rerun on the hardened cell. The first cut of the trim bench held 14 against the
hit bench's 13; that run's output is not kept, so the cause of the difference was not traced.

Layout
------

.. figure:: sensor_layout.png

   The drawn sensor blocks: ``gw_injector``, ``gw_porhold``, ``gw_wellbias`` and ``gw_bbics``
   (``make picture``, from the GDS that ``tools/draw_sensor.py`` writes).

.. figure:: cell_layout.png

   The drawn cells, ``gw_bitcell`` and ``gw_replica_cell``, 2.33 x 4.505 um each (``make
   picture``, from the GDS that ``tools/draw_cell.py`` writes; the bitcell chapter gives their
   sizes and junctions).

DRC (KLayout and Magic) and LVS of the four blocks are judged by ``signoff run
signoff/sensor.toml``, which also holds the p-well trip margin of the drawn sensor alone to 90
to 160 mV over 30 samples at every corner.

DRC (KLayout and Magic), LVS and the write trip of the two cells are judged by ``signoff run
signoff/bitcell.toml``; the write trip is at least 0.2 V over 30 samples at every corner.
