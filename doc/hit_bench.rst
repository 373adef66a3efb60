Hit bench
=========

The hit bench measures how the sensor's detection threshold compares with the bitcell's upset
threshold. It runs gw_slice (row 8 whole, column 1 as transistors, every other cell as its
junctions in gw_cell_load) with gw_sensor on its well taps, and drives ngspice as a shared
library from ``tools/hit_bench.py``, so that the kit's models are loaded once for the whole
search. The measurement functions are in ``tools/hitlib.py`` and are tested by
``tests/test_hitlib.py``.

Photocurrent
------------

A hit is a 50 ns current pulse (50 ns at half height, 1 ns edges) from a storage node of the
hit cell (row 8, column 1) into its span's well node: from the '1' node into the p-well, or
from the n-well into the '0' node. The hit span is the centre of a strap span, where the well
resistance to the straps is highest. Every bit line is held at VDD through 2 kohm and every
other word line is low through 200 ohm. Each transistor bitcell starts from a stored value.

Sequence
--------

1. Search at the corner's process with 27 C and 1.8 V. For each code from 0 (least sensitive)
   upwards, one run resets the sensor, checks FLAG low, fires the p-well reference for 50 ns,
   reads FLAG as its largest value over the following 90 ns, resets, checks FLAG low again,
   and does the same for the n-well. The first code at which both references flagged is held.
   If no code flags, ``code`` prints as nan and every figure that rests on the held code has no
   value, which fails its row.
2. At the corner's temperature and supply, with the held code: the upset threshold of each
   well by bisection, once with the cell idle and once while word line 8 is pulsed for 2 ns
   every 20 ns (a read at 50 MHz, the bit lines held high). The lower of the two is the upset
   threshold.
3. The detection threshold of each well by bisection, at the held code and at code 8.
4. The flag delay: pulse start to FLAG at VDD/2, for a pulse at the upset threshold.
5. The reference current: the charge drawn from VDD by a reference pulse, less that of a quiet
   run over the same window, divided by 50 ns.
6. The tap share: the charge through the strap columns into the tap, over the hit charge, at
   the detection threshold.

Each trial is a fresh transient, and FLAG is read from the saved waveform as its largest value
in a fixed window, so a quiet trial never inherits an earlier flag. Each bisection first checks
that its lower bound is quiet and its upper bound acts; where it does not, the figure prints as
nan. Bisections take six geometric steps.

Printed figures
---------------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``code``
     - held trim code
   * - ``ratio_pwell``, ``ratio_nwell``
     - detection threshold at the held code over the lower upset threshold
   * - ``flag_delay_pwell_ns``, ``flag_delay_nwell_ns``
     - pulse start to FLAG, at the upset threshold
   * - ``ref_over_upset_pwell``, ``ref_over_upset_nwell``
     - reference current over the upset threshold
   * - ``upset_*_idle_ua``, ``upset_*_read_ua``
     - upset thresholds of the idle and of the read cell
   * - ``detect_*_ua``, ``detect_*_code8_ua``
     - detection thresholds at the held code and at code 8
   * - ``ref_*_ua``
     - reference currents at the corner
   * - ``tap_share_pwell``, ``tap_share_nwell``
     - share of the hit charge that reaches the tap

Results
-------

From the signoff run of ``.ci/run`` on a clean clone (schematic; each corner's search at 27 C
and 1.8 V, then the corner's temperature and supply). A dash is a figure that the run could not
give: at ss_cold no code flagged both references.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - held code
     - 13
     - none
     - 0
     - 15
     - 12
   * - p-well upset, idle / read (uA)
     - 63.0 / 35.1
     - 32.9 / 16.1
     - 93.1 / 59.1
     - 28.9 / 12.4
     - 55.4 / 35.1
   * - p-well detection, code 8 / held (uA)
     - 22.4 / 16.2
     - 31.3 / -
     - 9.1 / 10.8
     - 25.0 / 15.2
     - 20.0 / 13.9
   * - ratio_pwell
     - 0.461
     - -
     - 0.183
     - 1.23
     - 0.395
   * - flag_delay_pwell_ns
     - 21.3
     - -
     - 11.8
     - never flags
     - 27.5
   * - ref_over_upset_pwell
     - 0.490
     - -
     - 0.374
     - 1.23
     - 0.430
   * - n-well upset, idle / read (uA)
     - 306 / 287
     - 236 / 236
     - 397 / 306
     - 287 / 269
     - 207 / 207
   * - n-well detection, code 8 / held (uA)
     - 61.0 / 40.9
     - 1149 / -
     - 40.9 / 47.6
     - 53.4 / 28.3
     - 21.0 / 11.7
   * - ratio_nwell
     - 0.142
     - -
     - 0.155
     - 0.105
     - 0.056
   * - flag_delay_nwell_ns
     - 5.6
     - -
     - 4.4
     - 7.4
     - 5.6
   * - ref_over_upset_nwell
     - 0.235
     - -
     - 0.339
     - 0.188
     - 0.332
   * - tap share, p-well / n-well
     - 0.89 / 1.00
     - -
     - 1.00 / 1.00
     - 0.94 / 0.91
     - 0.73 / 1.01

The read upset threshold of the p-well is little more than half the idle one, so the p-well
ratio and flag delay are set by the read case. At tt the p-well capacitance implied by the code 8
threshold (22.4 uA against 12 uA in steady state with 23 kohm and 0.275 V) is about 2.8 pF,
twice the plan's estimate, so the 50 ns floor C_pw V_trig / 50 ns is about 15 uA. With a read
upset threshold of 35 uA no trim code can bring the p-well ratio much below 0.45, and a pulse at
that threshold needs about 21 ns to lift the well to the trigger. Both wait on a lower trigger
voltage, a smaller p-well capacitance or a stronger pull-up, and stand in the open list.

At ss_cold the n-well trigger needs over 1 mA at code 8 and -40 C, and at 27 C no code flags
the p-well reference, so the search holds no code. sf_cold has the weakest read cell (12 uA).
The trim bank spans codes 0 to 15 between ff_hot and sf_cold, so it does not cover the process
spread at 27 C with margin.
