Memory periphery and macro
==========================

The periphery turns the 16 x 16 array into a 64-word by 4-bit synchronous memory. Address,
write enable and data are registered on the rising clock edge. While the clock is high the
precharge is off, one word line opens, and the replica bit line closes it again and fires the
sense amplifiers. While the clock is low every bit line, data line and the replica bit line is
precharged to VDD. Each output holds the word read until the next read; after a write the
outputs are not defined.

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
     - four PMOS read pass pairs and four NMOS write pass pairs onto one data-line pair, and a
       PMOS load on each bit line
   * - gw_write_driver
     - data inverter and two NMOS stacks, one pulling DL and one pulling DLB
   * - gw_sense_amp
     - cross-coupled latch behind PMOS isolation, NMOS tail on SAE, two output inverters
   * - gw_rowdec
     - sky130_fd_sc_hd cells: address inverters, 2+2 nor2 predecode, nand3 with WLEN, and
       word-line drivers (gw_wl_driver, the pull-up of an inv_4 and one 0.42 um pull-down)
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
   * - SELB0 to SELB3
     - out
     - column select, active low, one-hot on the registered A1:A0, to the read pass gates
   * - WSEL0 to WSEL3
     - out
     - write select, the column select of a write, to the write pass gates
   * - WCOL0 to WCOL3
     - out
     - written column, high from the registers' output in a write, turns that column's
       bit-line loads off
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

The clock edge reaches the registers through a clkbuf_4. Four clkdlybuf4s25 cells give the
phases CKD1 to CKD4, about 0.19 ns apart at tt. Every active-low column select SELB is an
or3 of the two registered column bits and SELENB, a nand2 of CKD3 and CLK, so all selects are off
while CLK is low and stay off until CKD3, when the registers (0.31 to 0.33 ns at tt) and the
decode have settled. The write select WSEL is a nor3 of the same column bits and a nand3 of the
registered write enable, CKD3 and CLK, so it opens with the select in a write and never in a
read. WEN is an and3 of the registered write enable, CKD3 and CLK. WCOL is a nor3 of the
column bits and the inverted registered write enable with no clock term, so the loads of the
written column start to turn off as soon as the registers settle. The word line opens at
CKD4, one delay cell later, so that in a write the selected bit line is already low when the
cell is connected. In an eight-cycle probe at tt (``signoff sim`` of a scratch deck,
schematic) the select rose 0.9 ns after CLK, WEN 0.8 ns, and word line 0 was above VDD/2 from
1.22 to 1.53 ns.

WLEN is a nand2 of CKD4 (and CLK) and RBL followed by an inv_8. RWL is a buf_2 after WLEN and opens the
replica cell of row 0, so RBL falls about as fast as a bit line, and the replica
cell starts before the word lines, which pass through the decoder's nand3 and its driver. When RBL
falls through the nand2's threshold WLEN drops and the word line closes. SAE is a nor2 of RBL and
the registered write enable followed by a buf_4, so it fires only on reads, and before the word
line has closed, because the bit-line loads remove the split once the cells are off. The sense amplifier's outputs set or clear a nor latch in gw_ctrl whose
inverter drives Q.

PCHB is an or2 of CLK and the internal CKD4-and-CLK term. Precharge therefore starts only once
the word-line enable is off. Otherwise RBL, recovering under precharge, can reopen WLEN for the
few tens of picoseconds that the falling clock needs to pass the and2. An earlier version with
PCHB straight from CLK stopped ngspice with "timestep too small" at the replica cell on the
falling clock edge.

Bit-line swing
^^^^^^^^^^^^^^

Every bit line carries a PMOS load to VDD in gw_colmux, and only the two loads of the column
being written are turned off (gate on WCOL). While a word line is open, each cell of the row that reads
a '0' onto a bit line pulls it down to a static level set by its read current against the load,
0.1 to 0.25 V below VDD over the corners. The read swing therefore does not depend on how soon
the replica closes the word line. A bit line carries about 14 fF and the first cell read with
about 145 uA at tt (the hardened cell with its wider pass gate and pull-down reads with more, not
measured), so without the loads a bit line falls at 6 V/ns or more, and the stop path from RBL to
the word line (nand2, inv_8, the decoder's nand3 and its driver) of about 300 ps would let it fall by
more than 1 V.

The read column passes its level to the data line through the PMOS read pass gate, and the
sense amplifier fires on that split while the word line is still open. The written bit line
swings fully. WCOL rises slowly (a nor3_4 on eight loads and 50 um of wire), so the loads of
the written column are still partly on when the word line opens. The write driver overcomes
them, and they hold up the undriven bit line of that column while the cell has not yet flipped. Each open cell draws its read current through its load for the whole
word-line pulse, which raises the supply current.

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
   * - column mux write pass gates
     - 0.84 / 0.15 NMOS
     - with the write driver, a bit line from VDD to 0.3 V within 0.25 ns at tt
   * - column mux read pass gates
     - 0.84 / 0.15 PMOS
     - the data line follows the held bit line, and a write's low side gains a second path
   * - bit-line loads
     - 3.36 / 0.15 PMOS
     - one cell's read current pulls the bit line 0.16 V below VDD at tt and 0.24 V at sf_cold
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
     - pull-up of an inv_4, pull-down one 0.42 / 0.15 NMOS
     - 32 pass gates of 0.84 um rise fast for the read; the fall, about 0.45 ns at ff_hot (sixteen-cycle
       deck, extracted cells, design notes), is three
       times the 0.15 ns in which a p-well span centre recovers, so it couples less into the well
   * - WLEN driver
     - inv_8
     - 16 nand3 inputs and 40 um of wire
   * - PCHB driver
     - or2_4
     - 21 precharge blocks and 50 um of wire, about 110 fF

Estimated wire loads
--------------------

The wire over the cells is in the drawn cells' extraction (about 5.6 fF of wiring a cell, coupling
included). gw_macro adds
the periphery side at 0.17 fF/um: 1.7 fF on each bit line and on RBL (10 um through precharge
and mux), 1 fF on each word line and on RWL (6 um), 3.4 fF on each data line (20 um), 8.5 fF on
PCHB and on each SELB, WSEL and WCOL line (50 um), and 6.8 fF on WLEN, SAE and WEN (40 um).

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
bounce figure (pwell_bounce_mv, nwell_bounce_mv) is the largest excursion of any node of the
well, its tap and the centre of every strap span (eight strips of four cell spans and a replica
span), from its value 1 ns before the first clock edge; the specification bounds the well, not
the tap. The excursions of the taps alone are printed as pwell_tap_bounce_mv and
nwell_tap_bounce_mv. The pattern run is split in two because one 256-cycle run would take over 20 minutes a
corner (see "Simulation cost").

Results
-------

The figures of these benches at every corner (extracted cells and sensor blocks, the rest
schematic, the cells' substrate wiring on the wells) are the datasheet's rows, generated from
the last clean-clone signoff run. The periphery's sc_hd cells are the kit's netlists, which carry
no junction areas and no wiring, so the read path is faster and the supply current lower than
with the cells' layout. The largest p-well excursion is inside the array: the whole well falls
with the written bit lines, and the span centres of the accessed strip move further on each
edge of its word line; the design notes ("The p-well bounce with the cells' substrate wiring on
the wells") give the waveforms.

Simulation cost
^^^^^^^^^^^^^^^

The pattern run is split into two 128-cycle benches, the second starting from the written
checkerboard, because one 256-cycle run takes over 20 minutes a corner. The timings of ten
cycles under each solver setting, of the full halves, and the core-minutes of every bench of
the last CI are in ``doc/ci_cost.rst``.
