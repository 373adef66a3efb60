Crossings
=========

The locked corners pair slow transistors with cold, high-valued passives and fast transistors
with hot, low-valued ones. The crossings combine process, supply, temperature and passives in the
other ways that the specification's ranges allow. ``tools/crossings.toml`` defines them, and
``make crossings`` runs the hit bench once at each of them, outside CI, on the extracted sensor
blocks with the rest of the macro from its schematic. The file is not under ``signoff/`` and
includes no limits file, so CI never runs it. It holds the six rows of use case 1 with their
limits, and the target prints signoff's table of them and every figure of each run. It should
be run again after every change to the sensor.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - VDD (V)
     - temperature (C)
     - resistors and capacitors
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 85
     - low
   * - ss_cold_low_passives
     - ss
     - 1.62
     - -40
     - low
   * - sf_cold_low_passives
     - sf
     - 1.62
     - -40
     - low
   * - fs_hot_low_passives
     - fs
     - 1.62
     - 85
     - low
   * - ff_hot_high_passives
     - ff
     - 1.98
     - 85
     - high

ss_cold is the locked corner, run again so that the crossings compare with it at the same
commit. The kit sets resistors and capacitors together, so a crossing with low resistors has low
capacitors too.

Hit bench after the p-well redesign
-----------------------------------

The figures are from ``make crossings CROSSING_JOBS=4`` on the sources of commit 59563f0 (the p-well at 85 C:
MN2 at 32 um, the trim window re-centred; design notes, "The p-well at 85 C"), one run a
crossing, four at once beside four other benches on the 8 cores, 20 minutes of wall time. The
four sensor blocks are extracted from their drawing and the array from its schematic.

.. list-table:: hit bench at the crossings after the p-well redesign, extracted sensor blocks
   :header-rows: 1

   * - figure
     - limit
     - ss_cold
     - ff_hot_low_supply
     - ss_cold_low_passives
     - sf_cold_low_passives
     - fs_hot_low_passives
     - ff_hot_high_passives
   * - held code
     -
     - 12
     - 7
     - 8
     - 10
     - 5
     - 10
   * - p-well ratio
     - at most 0.5
     - 0.285
     - 0.197
     - 0.310
     - 0.339
     - 0.324
     - 0.098
   * - p-well flag delay (ns)
     - at most 20
     - 18.95
     - 12.44
     - 19.03
     - 19.61
     - 18.05
     - 8.98
   * - p-well tap share
     -
     - 0.63
     - 0.61
     - 0.69
     - 0.79
     - 0.38
     - 0.55
   * - slice trip margin (mV)
     -
     - 105.2
     - 138.8
     - 108.7
     - 104.9
     - 153.4
     - 134.2
   * - p-well read upset (uA)
     -
     - 16.9
     - 32.4
     - 16.9
     - 12.3
     - 34.1
     - 59.7
   * - p-well reference over upset
     - at most 1
     - 0.345
     - 0.239
     - 0.423
     - 0.585
     - 0.226
     - 0.133
   * - n-well ratio
     - at most 0.5
     - 0.173
     - 0.193
     - 0.220
     - 0.159
     - 0.220
     - 0.201
   * - n-well flag delay (ns)
     - at most 20
     - 8.59
     - 4.79
     - 8.02
     - 8.09
     - 5.46
     - 5.55
   * - n-well reference over upset
     - at most 1
     - 0.178
     - 0.251
     - 0.226
     - 0.179
     - 0.295
     - 0.194

Every row holds at every crossing. The p-well flag delay at fs_hot_low_passives is 18.05 ns
(24.0 ns before the redesign), and the p-well ratio there is 0.324 at code 5 (0.469 before, the
case of finding C5). The longest p-well flag delay is 19.61 ns at sf_cold_low_passives, where the
read upset threshold is the lowest (12.3 uA), so the crossings keep no quarter of margin under
20 ns at the cold corners either. The held codes run from 5 (fs_hot_low_passives) to 12
(ss_cold), two or more codes inside either end of the trim range.

Hit bench before the p-well redesign
------------------------------------

The figures are from ``make crossings`` at commit 84002a6 (the netlists of 819306c), one run a
crossing, six at once beside other jobs on the 8 cores, 20.6 minutes of wall time for the
target. The four sensor blocks are extracted from their drawing and the array from its
schematic.

.. list-table:: hit bench at the crossings, extracted sensor blocks
   :header-rows: 1

   * - figure
     - limit
     - ss_cold
     - ff_hot_low_supply
     - ss_cold_low_passives
     - sf_cold_low_passives
     - fs_hot_low_passives
     - ff_hot_high_passives
   * - held code
     -
     - 15
     - 11
     - 13
     - 13
     - 10
     - 14
   * - ratio, p-well
     - at most 0.5
     - 0.267
     - 0.215
     - 0.291
     - 0.317
     - 0.469
     - 0.115
   * - ratio, n-well
     - at most 0.5
     - 0.128
     - 0.139
     - 0.152
     - 0.120
     - 0.155
     - 0.128
   * - flag delay, p-well (ns)
     - at most 20
     - 17.6
     - 13.3
     - 17.7
     - 18.2
     - 24.0
     - 10.0
   * - flag delay, n-well (ns)
     - at most 20
     - 7.3
     - 4.2
     - 6.7
     - 6.8
     - 4.8
     - 4.5
   * - reference over upset, p-well
     - at most 1
     - 0.34
     - 0.24
     - 0.42
     - 0.57
     - 0.22
     - 0.13
   * - reference over upset, n-well
     - at most 1
     - 0.12
     - 0.17
     - 0.16
     - 0.13
     - 0.20
     - 0.13
   * - read upset threshold, p-well (uA)
     -
     - 16.9
     - 32.4
     - 16.9
     - 12.3
     - 34.1
     - 59.7
   * - detection threshold, p-well, held code (uA)
     -
     - 4.50
     - 6.97
     - 4.91
     - 3.90
     - 15.99
     - 6.84
   * - detection threshold, p-well, code 8 (uA)
     -
     - 5.23
     - 8.18
     - 5.23
     - 4.68
     - 17.89
     - 7.31
   * - read upset threshold, n-well (uA)
     -
     - 243
     - 235
     - 247
     - 278
     - 207
     - 304
   * - detection threshold, n-well, held code (uA)
     -
     - 31.1
     - 32.7
     - 37.5
     - 33.3
     - 32.1
     - 38.8
   * - detection threshold, n-well, code 8 (uA)
     -
     - 516.1
     - 46.7
     - 53.4
     - 53.4
     - 40.9
     - 79.7
   * - tap share, p-well
     -
     - 0.62
     - 0.52
     - 0.68
     - 0.79
     - 0.27
     - 0.43
   * - tap share, n-well
     -
     - 0.97
     - 1.00
     - 0.99
     - 0.98
     - 1.00
     - 0.98
   * - C_pw at code 15 (pF)
     -
     - 1.23
     - 0.95
     - 1.24
     - 0.91
     - 1.26
     - 0.94
   * - R_leg, held code (kohm)
     -
     - 74.3
     - 37.8
     - 52.7
     - 54.2
     - 21.6
     - 53.9
   * - Z_ref (kohm)
     -
     - 9.1
     - 10.7
     - 10.5
     - 10.6
     - 10.7
     - 9.2

The p-well flag delay misses its limit at fs_hot_low_passives with 24.0 ns and a p-well tap
share of 0.27, as at the locked fs_hot corner (24.2 ns and 0.26), where the array's n+ junctions
clamp the p-well at 85 C (sensor chapter, Figures). The miss stands in ``signoff/pending``.
Every other row holds at every crossing. The p-well ratio at fs_hot_low_passives is
0.469 at code 10, 6 % under its limit, which is the case of finding C5 of the design review
("Review of the drawn sensor"). sf_cold_low_passives gives the highest p-well reference over
upset (0.57), since its read upset threshold is the lowest (12.3 uA).

Against the earlier run below (schematic, before the faster flag path), the p-well flag delay
at the three crossings it covered is 1.9 to 2.0 ns longer, and the p-well ratio at
ss_cold_low_passives is 0.291 against 0.258. The n-well detection threshold at the untrimmed code
8 is 516 uA at ss_cold against 41 to 80 uA at the crossings, while the held code 15 detects at
31 uA there.

Earlier schematic run
---------------------

The sensor, snm, access and powerup benches and the hit bench were run once at
ff_hot_low_supply, ss_cold_low_passives and ff_hot_high_passives, from a scratch copy of the
configuration with those three corners. The runs were ``signoff sim`` of the sensor,
snm, access and powerup benches without mismatch, and of the hit bench, on 2026-12-23 at commit
c589314's netlists, that is with gw_bbics before its faster flag path (04d1ed5), schematic.

.. list-table:: sensor, snm, access and powerup benches
   :header-rows: 1

   * - figure
     - limit
     - ff_hot_low_supply
     - ss_cold_low_passives
     - ff_hot_high_passives
   * - p-well trip margin (mV)
     - 90 to 160
     - 139.5
     - 99.6
     - 133.3
   * - n-well drop at trip (mV)
     - 450 hot, 700 cold
     - 269.6
     - 603.2
     - 348.3
   * - PWREF (mV)
     - 100 to 450
     - 194.5
     - 384.0
     - 199.4
   * - p-side hold over rest, 85 C
     - at least 20
     - 36.3
     - 47.9
     - 30.0
   * - read SNM (mV)
     - at least 120
     - 335.7
     - 393.0
     - 369.2
   * - read access (ns)
     - at most 5
     - 1.84
     - 3.01
     - 1.35
   * - alarm after power-up, after reset
     - 0
     - 0, 0
     - 0, 0
     - 0, 0

.. list-table:: hit bench, one run each
   :header-rows: 1

   * - figure
     - limit
     - ff_hot_low_supply
     - ss_cold_low_passives
     - ff_hot_high_passives
   * - held code
     -
     - 11
     - 12
     - 14
   * - ratio, p-well
     - at most 0.5
     - 0.217
     - 0.258
     - 0.109
   * - ratio, n-well
     - at most 0.5
     - 0.134
     - 0.159
     - 0.129
   * - flag delay, p-well (ns)
     - at most 20
     - 11.4
     - 15.7
     - 8.1
   * - flag delay, n-well (ns)
     - at most 20
     - 3.4
     - 5.4
     - 3.6
   * - reference over upset, p-well
     - at most 1
     - 0.22
     - 0.39
     - 0.12
   * - reference over upset, n-well
     - at most 1
     - 0.17
     - 0.16
     - 0.13
   * - read upset threshold, p-well (uA)
     -
     - 32.4
     - 16.6
     - 60.0

Every block held its limits at the three crossings, so none was mended and no row was added.
Slow transistors with low resistors (finding S1 of the design review) gave a p-well ratio of
0.258, against 0.226 at the locked ss_cold corner. The hit bench at fs with low resistors and
the mismatch samples at the crossings were not run.
