Crossings
=========

The locked corners pair slow transistors with cold, high-valued passives and fast transistors
with hot, low-valued ones. Each block's shortest bench was run once outside CI at three more
combinations, defined in a scratch copy of the configuration with three more corners:

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - VDD (V)
     - temperature (C)
     - resistors and capacitors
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
   * - ff_hot_high_passives
     - ff
     - 1.98
     - 85
     - high

Slow and cold is the locked ss_cold corner itself. The runs were ``signoff sim`` of the sensor,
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
