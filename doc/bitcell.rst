Bitcell
=======

gw_bitcell is a 6T cell whose NMOS bodies are its own VPW port, the array's isolated p-well,
which the bulk current sensor biases. A hit that pulls the '1' node down is restored by the
pull-up, so the pull-up's current sets the cell's p-well upset threshold, while every micron of
n+ adds to the p-well's capacitance C_pw, which the hit must charge before the sensor trips. The
cell is therefore sized for the p-well's slew at the upset threshold, (I_up - I_det) / C_pw, with
the pull-up widened most, because it sits in the n-well. gw_replica_cell is the same drawing with
its storage node held at '0' and no second pass gate.

.. list-table::
   :header-rows: 1

   * - device
     - w / l (um)
     - reason
   * - pull-ups XPU1, XPU2
     - 1.4 / 0.15
     - read upset current at sf_cold 43 uA against 12 uA at 0.42 um
   * - pass gates XPG1, XPG2
     - 0.84 / 0.15
     - write trip of 0.32 V or more over 30 samples at every corner against the wide pull-up
   * - pull-downs XPD1, XPD2
     - 1.26 / 0.15
     - cell ratio 1.5 for the read SNM, no wider because the n+ adds to C_pw

The sizing comes from ``make sweep`` (``tools/cell_sweep.py``), which prints for every sizing of
a grid and at every corner the static idle and read upset currents of both wells, the cell's
share of C_pw, the write trip and the read SNM of the schematic cell.

Layout
------

``tools/draw_cell.py`` draws both cells with gdstk into ``build/gds`` (``make gds``) from the
netlists' widths and lengths, to the kit's standard rules. The pass gate and pull-down of each
side stand in line on one n row, sharing a 0.325 um storage-node drain, and the pull-ups stand on
the p row above. The bit lines run vertically on metal 1, and VPW, WL, VSS, VDD and VNW run
horizontally on metal 2. The p-tap (VPW) and the n-tap (VNW) are centred on the bottom and top
edges and shared with the mirrored neighbour, so the array has one tap row a row pair. The
81/53 marker covers the cell, so that Magic extracts every NMOS body on VPW apart from VSS.
Under the marker Magic also gives the cell a substrate node of its own, which signoff ties to
ground, while in the array that substrate is the cell's p-well and n-well. The benches of the main
configuration therefore simulate both cells from ``tools/cell_substrate.py``'s netlist (``make
gds``): Magic's extraction with the 0.81 fF a cell of wiring on that node (Magic's extraction of the
drawn cell, ``make gds``) placed on VPW and VNW by where each net runs (0.46 fF on VPW).

.. image:: cell_layout.png

.. list-table:: drawn cell (make gds)
   :header-rows: 1

   * - figure
     - value
   * - cell
     - 2.33 x 4.505 um
   * - p-well, n-well a cell
     - 4.93 um2, 5.57 um2
   * - n+ on each storage node
     - 0.378 um2, 3.17 um
   * - p+ on each storage node
     - 0.371 um2, 3.33 um
   * - wiring of the extraction
     - 5.6 fF

``tools/well_loads.py`` (``make loads``) writes the array's lumped well loads, gw_cell_load,
gw_array_load and gw_well_strip, from the drawing's dimensions, and pytest checks that the
committed netlists match the drawing. ``signoff/bitcell.toml`` holds the cells' DRC, LVS and
extraction and the write trip (``benches/write_trip.sp``): the bit-line voltage at which the cell
flips with its word line at VDD, each side swept down from VDD in one DC sweep against a stored
one.
