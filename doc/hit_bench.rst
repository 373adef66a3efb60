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
other word line is low through 200 ohm. Each transistor bitcell starts from a stored value, held
by a switch through the operating point that opens at 1 ns.

Every trial of the thresholds, the flag delay and the tap share starts with the sensor idle and
out of alarm: a switch of the same kind holds OUTB low through the operating point and opens at
1 ns, and RST stays low. The bias and the wells therefore start from their operating point, and
at 30 ns every node of the latch and its bias is within 0.06 mV of its settled level (probe runs
at tt and fs_hot, in the sensor chapter). OUTA is left free, because holding it at VDD as well
moved HOLDP by 0.25 mV for about 100 ns after the release. Only the search pulses RST, as the
test control does.

Sequence
--------

1. Search at the corner's process with 27 C and 1.8 V. For a code, one run resets the sensor,
   checks FLAG low, fires the p-well reference for 50 ns (two cycles of the 40 MHz test clock),
   reads FLAG as its largest value until gw_trimctl samples it four cycles after the pulse,
   resets there, checks FLAG low over the control's four reset and eight settling cycles, and
   does the same for the n-well (a 640 ns run). The counts are the RTL's defaults, which
   ``tests/test_hit_bench.py`` reads from ``rtl/gw_trimctl.sv``. A search that reset 40 ns after
   the pulse found no code at ff once MN2 was twice as wide, because the well had not yet
   decayed below the trip (design notes, "The p-well at 85 C"). A code
   above a flagging one flags too (fewer legs against the same reference), so the codes are
   bisected: code 15, then code 0, then halves, six runs at most where the test control walks up
   from code 0. The least code at which both references flagged is held. If code 15 does not
   flag, ``code`` prints as nan and every figure that rests on the held code has no value, which
   fails its row.
2. At the corner's temperature and supply, at code 15: the p-well trip margin on a slow ramp of
   current into PWTAP (0 to 24 uA from 1 us to 28 us, the sensor bench's 0.89 uA/us), as the rise
   of PWTAP above its level at 0.9 us when FLAG passes VDD/2. The read word line's source is given
   no period in this run, since its idle edges every 20 ns otherwise cut the steps to tens of ps
   and the run took 196 s instead of 11 s (fs_hot).
3. At the corner's temperature and supply, with the held code: the upset threshold of each
   well by bisection, once with the cell idle and once while word line 8 is pulsed for 2 ns
   every 20 ns (a read at 50 MHz, the bit lines held high). The lower of the two is the upset
   threshold.
4. The detection threshold of each well by bisection, at the held code and at code 8. The read
   upset bisection first tries the bracket from a quarter of the idle upset threshold to 1.1
   times it, and the held code's detection bisection the bracket from a sixteenth of the upset
   threshold to the upset threshold; a bound that fails its check falls back to the wide
   bracket. Trials with the cell idle run without the read word line's pulses.
5. The flag delay: pulse start to FLAG at VDD/2, for a pulse at the upset threshold.
6. The reference current: the charge through the injector leg's switch over the pulse, divided
   by 50 ns. The supply charge is not used, because it also carries the latch's hold currents
   once the pulse has set the alarm.
7. The tap share: the charge through the strap columns into the tap, over the hit charge, at
   the detection threshold.
8. Small-signal figures: C_pw at PWTAP at 30 MHz for codes 0 and 15, R_leg at 1 kHz and the
   magnitude of PWREF's impedance at 1 / (2 pi 50 ns), at the held code.

The temperature of each run is set after the reset that restores the deck (the deck's own
``.temp`` would otherwise win, which made the first cut's searches run at the corner's
temperature).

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
   * - ``c_pw_code0_pf``, ``c_pw_code15_pf``
     - small-signal p-well capacitance at the tap
   * - ``r_leg_kohm``, ``z_ref_kohm``
     - leg resistance and PWREF impedance at the held code
   * - ``pwell_trip_slice_mv``
     - p-well trip margin on the slow ramp at code 15, on the slice's junctions

Results
-------

The figures of the last signoff run are in the README's table and in the sensor chapter
(``doc/sensor.rst``), which gives each corner's held code, C_pw, R_leg, Z_ref, ratios and flag
delays (schematic).
