Memory periphery and macro
==========================

The periphery turns the 16 x 16 array into a 64-word by 4-bit synchronous memory. Address,
write enable and data are registered on the rising clock edge. While the clock is high the
precharge is off, one word line opens, and the replica bit line closes it again and fires the
sense amplifiers. While the clock is low every bit line, data line and the replica bit line is
precharged to VDD. Each output holds the last word read until the next read.

Address bits A[5:2] select the row and A[1:0] the column within each group of four. Physical
column c belongs to data bit c/4 and is selected when A[1:0] equals c mod 4.

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - contents
   * - gw_precharge
     - two PMOS pull-ups and a PMOS equaliser, n-well at VDD
   * - gw_colmux
     - four NMOS pass pairs onto one data-line pair
   * - gw_write_driver
     - data inverter and two NMOS stacks, one pulling DL and one pulling DLB
   * - gw_sense_amp
     - cross-coupled latch behind PMOS isolation, NMOS tail on SAE, two output inverters
   * - gw_rowdec
     - sky130_fd_sc_hd cells: address inverters, 2+2 nor2 predecode, nand3 with WLEN, inv_4
       word-line drivers
   * - gw_ctrl
     - sky130_fd_sc_hd cells: input registers, column select, clock phase delays, replica
       timing, precharge interlock and output latches
   * - gw_macro
     - wiring only: gw_array, gw_sensor, 16 precharges on the bit lines, one on the replica bit
       line and four on the data lines, four column muxes, write drivers and sense amplifiers,
       and estimated wire loads on the periphery side

Ports
-----

The leaf blocks keep the port orders of the architecture's block table. gw_ctrl has the
following ports, in this order.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - in
     - clock, registers on the rising edge
   * - A0 to A5, WE, D0 to D3
     - in
     - address, write enable and data, registered on the rising edge
   * - RBL
     - in
     - replica bit line
   * - SENSE0 to SENSE3, SENSEB0 to SENSEB3
     - in
     - sense amplifier outputs Q and QB, both low between reads
   * - PCHB
     - out
     - precharge, active low
   * - WLEN
     - out
     - word-line enable to gw_rowdec
   * - SAE
     - out
     - sense enable, reads only
   * - WEN
     - out
     - write enable to the write drivers
   * - SEL0 to SEL3
     - out
     - column select, one-hot on the registered A1:A0
   * - RWL
     - out
     - replica word line
   * - ROW0 to ROW3
     - out
     - registered A2 to A5, the row address of gw_rowdec
   * - DATA0 to DATA3
     - out
     - registered data to the write drivers
   * - Q0 to Q3
     - out
     - data outputs, held from one read to the next
   * - VDD, VSS
     - supply
     -

gw_macro has the ports CLK, A0 to A5, WE, D0 to D3, RST, TRIM0 to TRIM3, INJ_P, INJ_N,
ALARM_IN, Q0 to Q3, FLAG, ALARM, VDD and VSS. The sensor pins pass straight to gw_sensor, and
the array's NWTAP and PWTAP reach only the sensor.

Timing
------

The clock edge reaches the registers through a clkbuf_4. Two clkdlybuf4s25 cells give the
phases CKD1 and CKD2. CKD1 follows the registers' clock-to-output and the column select, and
starts the write drivers (WEN). CKD2 comes one delay later and opens the word line, so that in
a write the selected bit line is already low when the cell is connected.

WLEN is a nand2 of CKD2 and RBL followed by an inv_8. RWL is a buf_2 after WLEN, so the replica
cells start before the word lines, which pass through the decoder's nand3 and inv_4. When RBL
falls through the nand2's threshold WLEN drops and the word line closes. SAE is RBL through two
buffers and a nor2 with the registered write enable, so it fires only on reads, after the word
line has closed. The sense amplifier's outputs set or clear a nor latch in gw_ctrl whose
inverter drives Q.

PCHB is an or2 of CLK and the internal CKD2-and-CLK term. Precharge therefore starts only once
the word-line enable is off. Otherwise RBL, recovering under precharge, can reopen WLEN for the
few tens of picoseconds that the falling clock needs to pass the and2. An earlier version with
PCHB straight from CLK stopped ngspice with "timestep too small" at the replica cell on the
falling clock edge.

Bit-line swing
^^^^^^^^^^^^^^

The replica column cannot hold the bit-line swing to the architecture's 0.2 to 0.3 V in this
design, for two reasons.

* A bit line carries about 14 fF and a cell reads with about 145 uA at tt, so the bit line
  falls at 6 to 10 V/ns. The stop path from RBL to the word line (nand2, inv_8, the decoder's
  nand3 and inv_4) takes about 300 ps at tt, and a shorter word-line pulse does not reach VDD
  through the decoder. A swing of 0.3 V would need a word line of about 50 ps.
* gw_colmux is an NMOS pass pair with its gate at VDD. It passes nothing to the data line until
  the bit line has fallen a threshold with body effect below VDD, which is about 0.9 V at tt and
  more at low temperature. A read through it needs a swing of at least 1 V.

The timing is therefore set for a swing of about 1.3 V on the read bit line. Every bit line of
the open row swings by about as much, and this sets the p-well bounce (see the figures below).

Sizing
------

.. list-table::
   :header-rows: 1

   * - device
     - size (um)
     - reason
   * - precharge pull-ups
     - 0.84 / 0.15
     - restore a 16 fF bit line from 0 V within 1 ns at ss_cold, a tenth of the low phase
   * - equaliser
     - 0.42 / 0.15
     - minimum, the pull-ups do the work
   * - column mux pass gates
     - 0.84 / 0.15
     - with the write driver, a bit line from VDD to 0.3 V within 0.25 ns at tt
   * - write driver stacks
     - 1.68 / 0.15, two in series
     - twice the pass gate, so the stack takes less than half the drop
   * - sense amplifier pair
     - 1.0 / 0.3
     - longer channel for a lower offset than the data-line split
   * - sense amplifier isolation
     - 0.84 / 0.15 PMOS
     - passes the precharge level, internal nodes follow DL within 50 ps
   * - sense amplifier tail
     - 1.68 / 0.15
     - wider than the pair, so the pair sets the speed
   * - word-line driver
     - inv_4
     - 32 pass gates and 8 fF of wire with a 100 ps edge at tt
   * - WLEN driver
     - inv_8
     - 16 nand3 inputs and 40 um of wire
   * - PCHB driver
     - or2_4
     - 21 precharge blocks and 50 um of wire, about 110 fF

Estimated wire loads
--------------------

gw_array carries the wire over the cells (7 fF on each bit line and word line). gw_macro adds
the periphery side at 0.17 fF/um: 1.7 fF on each bit line and on RBL (10 um through precharge
and mux), 1 fF on each word line and on RWL (6 um), 3.4 fF on each data line (20 um), 8.5 fF on
PCHB and each select (50 um), and 6.8 fF on WLEN, SAE and WEN (40 um).

Testbenches
-----------

Both memory testbenches drive every input through 1 kohm (the clock through 200 ohm) with
100 ps edges, change the inputs at the falling clock edge, load each output with 10 fF, and
pulse RST once before the first clock edge. The trim code is 15. Every bitcell and output latch
is given a starting value by ``.nodeset``, because a symmetric latch otherwise settles at its
metastable point in the operating point and draws crowbar current.

.. list-table::
   :header-rows: 1

   * - bench
     - sequence
     - figures
   * - access
     - write 1010 to address 63 and 0101 to address 0, read 0, read 63, then the same with the
       data swapped (8 cycles)
     - read_access_ns, the slowest of the eight output edges of the two reads of address 63,
       from CLK at 50% to Q at 50%; bitline_swing_v on column 15
   * - pattern
     - checkerboard written to all 64 words and read back (128 cycles at 50 MHz)
     - errors, false_flags, pwell_bounce_mv, nwell_bounce_mv, supply_current_ua
   * - pattern_inverse
     - inverse written over the checkerboard and read back (128 cycles), starting from the
       written checkerboard
     - as pattern

Each read is checked by sampling every Q at 15 ns into its cycle against the written bit. A
bounce figure is the largest excursion of the tap from its value 1 ns before the first clock
edge. The pattern run is split in two because one 256-cycle run would take over 20 minutes a
corner (see "Simulation cost").

Results
-------

All figures are from the schematic, with the trim code at 15. The pattern figures are from the
signoff run of ``.ci/run`` on a clean clone. The access runs are
``signoff sim signoff/grey-well.toml access --corner CORNER -j 1`` (tt with ``-j 2``), the pattern
runs ``signoff sim signoff/grey-well.toml pattern --corner tt -j 1`` and the same for
``pattern_inverse``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ff_hot
     - sf_cold
     - fs_hot
   * - read_access_ns
     - 1.45
     - 1.09
     - 2.12
     - 1.79
   * - bitline_swing_v
     - 1.27
     - 1.33
     - 1.33
     - 1.12

.. list-table::
   :header-rows: 1

   * - figure
     - pattern, tt
     - pattern_inverse, tt
   * - errors
     - 8
     - 8
   * - false_flags
     - 0
     - 0
   * - pwell_bounce_mv
     - 67.7
     - 70.5
   * - nwell_bounce_mv
     - 22.6
     - 23.7
   * - supply_current_ua
     - 80.5
     - 81.2

The p-well excursion meets the specification's 100 mV but not the architecture's budget of
50 mV, because every bit line of the open row swings by about 1.3 V (see "Bit-line swing").
The largest excursion is the first access after the start, when the well moves from its
resting value by the full step of one access. Later accesses alternate about the resting
value.

In the signoff run of ``.ci/run`` the access bench gave read_access_ns of 1.45 at tt, 2.42 at
ss_cold, 1.09 at ff_hot, 2.12 at sf_cold and 1.79 at fs_hot, after the deep n-well junction of
the array became its capacitance. The checkerboard half read 0 bits wrong at ss_cold and
sf_cold, 20 at ff_hot and 104 at fs_hot. The misreads come from a write driver that is enabled
while the previous cycle's data or column select still stands. A version of gw_ctrl with WEN
three delay cells after the clock, the word line four, and SAE also waiting for WLEN to fall
read both halves with no error at tt, but was not run at the other corners in time, so it is
not in this release.

Simulation cost").

Results
-------

All figures are from the schematic, with the trim code at 15. The pattern figures are from the
signoff run of ``.ci/run`` on a clean clone. The access runs are
``signoff sim signoff/grey-well.toml access --corner CORNER -j 1`` (tt with ``-j 2``), the pattern
runs ``signoff sim signoff/grey-well.toml pattern --corner tt -j 1`` and the same for
``pattern_inverse``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ff_hot
     - sf_cold
     - fs_hot
   * - read_access_ns
     - 1.45
     - 1.09
     - 2.12
     - 1.79
   * - bitline_swing_v
     - 1.27
     - 1.33
     - 1.33
     - 1.12

.. list-table::
   :header-rows: 1

   * - figure
     - pattern, tt
     - pattern_inverse, tt
   * - errors
     - 8
     - 8
   * - false_flags
     - 0
     - 0
   * - pwell_bounce_mv
     - 67.7
     - 70.5
   * - nwell_bounce_mv
     - 22.6
     - 23.7
   * - supply_current_ua
     - 80.5
     - 81.2

The p-well excursion meets the specification's 100 mV but not the architecture's budget of
50 mV, because every bit line of the open row swings by about 1.3 V (see "Bit-line swing").
The largest excursion is the first access after the start, when the well moves from its
resting value by the full step of one access. Later accesses alternate about the resting
value.

At ss_cold the access run does not finish: the operating point needs gmin stepping, and the
transient stops on "timestep too small" 0.4 ns after RST rises, at the deep n-well junction of
the array. The same deck with a resistor in place of gw_sensor (a scratch run) finishes at
ss_cold with read_access_ns = 2.42 and bitline_swing_v = 1.23.

Simulation cost
^^^^^^^^^^^^^^^

Ten cycles (five writes and five reads, with the 40 ns start) of the pattern deck were timed
through ``signoff sim`` on a scratch configuration holding the same blocks. At the default
tolerance and a 2 ns step limit they took 153 s of ngspice time at tt (125 s of it transient)
and 166 s at ff_hot, so 256 cycles would take about 45 minutes a corner. With reltol 3e-3 and a
5 ns step limit the same ten cycles took 95 s at tt and 95 s at ff_hot, and moved the p-well
excursion by under 0.2 mV and the supply current by under 2%. The pattern decks use these
settings, and the run is split into two 128-cycle testbenches. In the signoff run of ``.ci/run``
on a clean clone (eight runs at once on eight cores) the checkerboard half took 1388 s of
ngspice analysis time at tt, 1585 s at ss_cold, 1345 s at ff_hot, 1907 s at sf_cold and 1267 s
at fs_hot, so each half stays under the 40 minutes set for its bench.
