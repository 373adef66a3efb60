CI cost
=======

CI has a hard limit of 120 minutes, and a later machine may have only two cores, so the
core-minutes of every bench run of ``.ci/run``, summed, must stay at or under 200 (100 minutes
on two cores). Every ngspice run uses one thread, so a run's core-minutes are its wall time.
The tables of the CI runs below are written by ``python3 tools/ci_cost.py
build/signoff/grey-well build/signoff/sensor --title TITLE --detail pattern,pattern_inverse``
from that run's output folders (each run's time from the creation of its log to its last
change, and its peak memory from the run's own rusage or the command's printed peak).

Memory
------

``make`` and ``make test`` give signoff ``-j`` from ``tools/jobs.py``: one run a core, and no
more runs than the free memory holds at 3 GB a run after 1.5 GB kept back. On a machine with 24
GB and nothing else running that is seven runs on eight cores, and two on two cores.

The 2.87 GB peak and the 200 s before the first time point that were measured on the sf_cold
pattern deck came from ngspice started without signoff's start-up file. The same ten-cycle
pattern deck at tt (``build/exp/cost.sp``, ``python3 tools/write_memory_benches.py cost``), run
by ngspice in its signoff run folder with and without that file, gave:

.. list-table::
   :header-rows: 1

   * - start-up file
     - subcircuit and parameter expansion, s
     - peak, MB
     - analysis, s
   * - signoff's (``ngbehavior=hsa``, ``ng_nomodcheck``)
     - 7.9
     - 2202
     - 62.3
   * - none
     - 160.6
     - 2872
     - 53.1

The analysis times were taken three runs at once and differ by the machine's load, and every
printed figure was the same. Under signoff a whole-macro run therefore needs about 2.2 GB, and
its setup is not a lever on its cost. The full checkerboard half peaked at 2167 MB at tt and at
ff_hot (runs below).

Pattern: iterations, rejected points, bypass
--------------------------------------------

The rusage of the ten-cycle deck at tt (schematic array, extracted sensor blocks) gave 1448 time
points, 20 % of them rejected, 4.66 Newton iterations a point and 74 % of the analysis in device
evaluation. The accepted points crowd into the 2 ns after each clock edge (25 to 34 points a
nanosecond, steps of 20 to 40 ps) and reach the 2 ns maximum step in between, so the step
follows the edges of the circuit. Each option below was added to the ten-cycle deck, or to the
access deck (eight cycles of the same circuit, ``benches/access.sp``), and run in the same signoff
run folder:

.. list-table::
   :header-rows: 1

   * - deck
     - option
     - iterations
     - rejected points
     - effect on the figures
   * - ten cycles
     - none
     - 6755
     - 288
     -
   * - ten cycles
     - ``itl4=20`` or ``itl4=5``
     - 6755
     - 288
     - none, so no time point fails to converge within the iteration limit and every rejected
       point is a truncation-error rejection
   * - ten cycles
     - ``bypass=1``
     - 6753
     - 287
     - bounces within 0.45 mV; device evaluation 22 % shorter on the same iterations; kept
   * - access
     - none
     - 5556
     - 240
     - read access 1.7738 ns
   * - access
     - ``bypass=1`` with ``abstol=1e-10``, ``vntol=1e-5`` or both
     - 5410 to 5547
     - 236 to 241
     - read access 1.7727 ns in each; at most 3 % fewer iterations, not kept
   * - access
     - ``bypass=1 chgtol=1e-13``
     - 4443
     - 44
     - read access 1.4747 ns: the charge tolerance hides the bit lines' edges, not kept

Bypass skips the evaluation of a device whose terminal voltages moved less than the tolerances
since its last evaluation, which the idle cells of the array do in most iterations. Full
checkerboard halves (``benches/pattern.sp``) with and without it, four runs at once through
``signoff sim`` on a scratch configuration, schematic array and extracted sensor blocks:

.. list-table::
   :header-rows: 1

   * - corner
     - bypass
     - s
     - errors
     - false flags
     - p-well, mV
     - n-well, mV
     - p-well tap, mV
     - n-well tap, mV
     - supply, uA
   * - tt
     - no
     - 1373
     - 0
     - 0
     - 53.997
     - 17.499
     - 21.785
     - 6.821
     - 103.244
   * - tt
     - yes
     - 1180
     - 0
     - 0
     - 53.653
     - 17.051
     - 21.412
     - 6.821
     - 103.266
   * - ff_hot
     - no
     - 1319
     - 0
     - 0
     - 60.092
     - 16.444
     - 21.570
     - 6.272
     - 123.699
   * - ff_hot
     - yes
     - 1154
     - 0
     - 0
     - 59.818
     - 16.536
     - 21.567
     - 6.268
     - 123.747

The bounces moved by 0.45 mV at most and every bit read right, so both pattern decks now set
``.option bypass=1``. The run took 13 to 14 % less time (beside other jobs on the machine). The
tolerances stay at their defaults, which the design notes showed the pattern needs.

Hit bench: transients
---------------------

The search now bisects the codes: code 15, then code 0, then halves, six transients where the
walk from code 0 took up to fifteen at the slow corners. A code above a flagging one flags too,
since it has fewer legs against the same reference. The read upset threshold is bisected first
between a quarter of the idle one and 1.1 times it, and the detection threshold at the held code
first between a sixteenth of the upset threshold and the upset threshold; a bound that fails its
check falls back to the wide bracket. Both versions through ``signoff sim`` on a scratch
configuration (extracted sensor blocks, two runs at once beside other jobs):

.. list-table::
   :header-rows: 1

   * - corner
     - version
     - transients
     - s
     - code
     - ratio_pwell
     - ratio_nwell
     - flag_delay_pwell_ns
   * - tt
     - before
     - 92
     - 910
     - 13
     - 0.14457
     - 0.1356
     - 10.652
   * - tt
     - now
     - 76
     - 807
     - 13
     - 0.14547
     - 0.13339
     - 10.655
   * - ff_hot
     - before
     - 90
     - 505
     - 11
     - 0.13578
     - 0.17941
     - 9.0809
   * - ff_hot
     - now
     - 76
     - 429
     - 11
     - 0.13339
     - 0.18065
     - 9.0125

Every figure stays within the 3 % resolution of the bisections behind it.

The trials with the cell idle and the search runs also take the period out of the word-line
source, whose zero-amplitude pulses still broke each run every 20 ns. Both versions at tt and
fs_hot, four runs at once (extracted sensor blocks, the trials started without a reset): every
figure was the same but the p-well flag delay at fs_hot (24.196 against 24.174 ns) and the
p-well tap share at tt (0.63696 against 0.63686), and the runs took 324 and 348 s against 371
and 380 s.

Read SNM: sweep step
--------------------

Each DC point of the butterfly sweeps takes about 25 Newton iterations, because the sensor that
biases the wells is solved with the cell at every point, so the sweeps' cost follows their number
of points. On a copy of the run deck of tt sample 1, 5, 10 and 20 mV steps gave read SNMs of
354.263, 354.243 and 354.162 mV in 11.8, 5.6 and 3.1 s of analysis. ``signoff sim`` on a scratch
configuration with both decks, 30 samples at sf_cold, eight runs at once (schematic cell,
extracted sensor blocks, the array's junctions as well loads): the worst sample stayed sample 29,
256.324 mV at 5 mV and 256.272 mV at 10 mV; no sample moved by more than 0.09 mV; the 30 samples
took 253 s against 127 s. The deck now sweeps at 10 mV.

Before this change
------------------

The clean-clone run of ``.ci/run`` before this change (its report is not kept in this
checkout; the figures are those recorded in the revision B issue) took 88 minutes of wall time
and 513 core-minutes on 8 cores: the two pattern halves about 267, powerup about 165 (66 s a
sample, 155 runs), hit 43, and access, snm and trim together about 38.

Powerup
-------

The 1 ms ramp stepped at 10 ns (``tran 10n 1.003m`` sets a 10 ns maximum step) and took
100 000 steps. A first cut ran ``tran 1u 1.003m``. Checked with ``signoff sim
signoff/grey-well.toml powerup --corner C --samples 2`` at tt and ff_hot, old deck against new
(schematic), the latch difference at 1.002 ms agreed to 27 uV at tt and to six digits at ff_hot,
and a nominal run took 6.0 s on its own against 56 to 60 s. But the clean-clone run of
``.ci/run`` with it raised the alarm after the slow ramp in two samples more than before, tt
sample 11 and sf_cold sample 19 (62 of 150 against 60). ``signoff sim ... powerup --corner tt
--samples 11`` reproduced it: sample 11 ended with the latch at -1.799999 V (alarm) at 1 us
steps and at +1.796787 V with the old 10 ns steps. The deck now steps at up to 300 ns: sample
11 ended at +1.796789 V (100 ns steps: +1.796788 V), and all eleven tt samples and all
nineteen sf_cold samples up to sample 19 came up without alarm, as with 10 ns steps. The latch's
release at the end of the power-up hold lasted less than one step, so its outcome depended on
the step (design notes, "Revision B: one power-up sample in alarm at ff_hot"). The deck now also
sets reltol 1e-5, which takes the release in sub-nanosecond steps. On 30 ff_hot samples, one
thread each, the runs took 257 s in all against 236 s before, 9 % more.

The first transient (the 1 us ramp, the hit and the reset, 47 us) stepped at up to 5 ns
throughout. It now steps at up to 50 ns, while the pulses' breakpoints and the tolerance still
resolve the edges. ``signoff sim`` of a copy of the deck with the 50 ns step, 30 samples at tt and
at ff_hot (schematic), gave every printed figure within 1 uV of the same samples of the 5 ns deck
(latch_ramp_fast, latch_ramp_slow, flag_hit, alarm_reset), no sample in alarm, and took 197 s and
187 s for the 30 samples against 297 s and 257 s (three runs at once against two).

Pattern
-------

Ten cycles (five writes and five reads, ``python3 tools/write_memory_benches.py cost``, the
gated-select gw_ctrl) were run through ``signoff sim`` on scratch configurations at tt and at
ff_hot (85 C), one run each, with up to eight runs at once on the 8 cores, schematic:

.. list-table::
   :header-rows: 1

   * - settings
     - corner
     - s
     - time points
     - pwell_bounce_mv
     - nwell_bounce_mv
     - supply_current_ua
   * - sparse, Gear, reltol 3e-3, 5 ns (before)
     - tt
     - 170
     - 872
     - 64.35
     - 21.34
     - 83.73
   * - sparse, Gear, default tolerance, 2 ns
     - tt
     - 189
     - 1438
     - 66.90
     - 22.58
     - 83.95
   * - KLU, Gear, default tolerance, 2 ns (now)
     - tt
     - 118
     - 1442
     - 67.32
     - 22.69
     - 83.94
   * - KLU, trapezoidal, default tolerance, 2 ns
     - tt
     - 79
     - 1001
     - 69.61
     - 23.11
     - 84.34
   * - KLU, Gear, reltol 1e-4, 0.5 ns (reference)
     - tt
     - 208
     - 4362
     - 67.12
     - 22.71
     - 83.97
   * - sparse, Gear, reltol 3e-3, 5 ns (before)
     - ff_hot
     - 119
     - 855
     - 64.80
     - 19.40
     - 99.61
   * - KLU, Gear, default tolerance, 2 ns (now)
     - ff_hot
     - 104
     - 1437
     - 101.71
     - 67.87
     - 177.35
   * - KLU, trapezoidal, default tolerance, 2 ns
     - ff_hot
     - 80
     - 955
     - 68.87
     - 21.45
     - 98.91

At tt the default tolerance with KLU is 0.2 mV from the reference, the loose tolerance 2.8 mV
below it and the trapezoidal rule 2.5 mV above it. Every ten-cycle run read all bits right.

The KLU run at ff_hot is an outlier: its n-well rose to 2.047 V, 68 mV over VDD, and the
supply drew 177 uA against 99 to 100 uA in the other two runs. Its operating point needed gmin
stepping, which dropped the cells' ``.nodeset``, so every cell started metastable (design notes,
"Every bitcell metastable at the operating point at ff_hot"). These ten-cycle decks still set
the cells by ``.nodeset`` and their bounce column is the tap alone. With the cells held by
``.ic``, the same ten cycles at ff_hot through ``signoff sim`` gave 67.71 mV at the p-well tap,
96.50 mV at the worst p-well node and 98.87 uA.

The loose tolerance also misread the array (design notes, "A loose tolerance misread the
array"), so the pattern decks run at the default tolerance with KLU. Full 128-cycle halves of the
committed decks (gated-select gw_ctrl, Gear, bounce over every well node), one ngspice run each
with that corner's model header and up to nine runs at once on the 8 cores (ngspice's own
elapsed time, schematic, every run reading all bits right):

.. list-table::
   :header-rows: 1

   * - half
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - ff_hot, 105 C
   * - checkerboard, s
     - 891
     - 1015
     - 918
     - 1028
     - 829
     - 867
   * - inverse, s
     - 894
     - 999
     - 915
     - 1043
     - 825
     -

These runs were made outside signoff, by ngspice without signoff's start-up file (which sets,
among others, ``ngbehavior=hsa``), and with the cells still set by ``.nodeset``; their
figures differ a little from the CI's runs of the same decks (the worst p-well node of the
checkerboard half at fs_hot: 88.4 mV here, 80.4 mV in CI), and only the CI's figures are used
in the other documents. Together that is 10 224 s, 170 core-minutes for the eleven pattern runs
of a CI. An earlier
round of the same decks before the well-node measures, with up to eight runs at once, took
12 540 s.

The trapezoidal rule was tried on the full halves with the same tolerance and KLU (the same
decks with ``method=trap``, one ngspice run each with that corner's model header, outside
signoff as above, schematic).
It took 720 and 713 s at tt, 880 and 876 s at ss_cold, 948 and 957 s at sf_cold, 779 and 767 s
at ff_hot and 762 and 761 s at fs_hot, about a third less than Gear, and read every bit right at
tt, ss_cold, sf_cold and ff_hot, but 56 and 57 bits wrong at fs_hot, where Gear reads none. On
ten cycles at tt it also put the largest excursion of any p-well node at 89.4 mV against 93.8 mV
under Gear and 94.9 mV in the reference run (reltol 1e-4, 0.5 ns step): it under-reads the
well's peak by 5.5 mV, which at ff_hot, where it gave 95.6 and 96.0 mV, would hide a miss of
the 100 mV limit. Gear therefore stays.

The cells and the output latches started from ``.ic`` values, and the transient's operating
point with those 516 nodes held needed dynamic gmin stepping and took about 100 s of each run at
tt: on a copy of the ten-cycle deck's run deck under signoff's start-up file, the operating
point alone took 111 s, and each of its Newton iterations about 0.25 s against 0.016 s in the
same deck's operating point without ``.ic``. Neither ``.nodeset`` (49 s), the sparse solver
(101 s), a plain ``op`` before the transient, source stepping in place of gmin stepping (155 s)
nor numbers in place of ``{vdd}`` removed it. The decks now hold the same nodes at their rails
through switches (1 kohm on, opened at 1 ns, long before the first clock at 40 ns), and the
operating point takes 3.5 s. ``signoff sim`` of the ten-cycle deck, one run a corner, schematic:

.. list-table::
   :header-rows: 1

   * - start
     - corner
     - s
     - errors
     - pwell_bounce_mv
     - nwell_bounce_mv
     - supply_current_ua
   * - .ic
     - tt
     - 198
     - 0
     - 54.5062
     - 17.957
     - 101.5986
   * - switches
     - tt
     - 107
     - 0
     - 54.5062
     - 17.957
     - 101.5987
   * - .ic
     - ff_hot
     - 
     - 0
     - 60.6954
     - 16.766
     - 120.7782
   * - switches
     - ff_hot
     - 98
     - 0
     - 60.6953
     - 16.766
     - 120.7782

The tap figures agreed to 0.1 uV as well. The access deck with the switches gave read_access_ns
1.7738 at tt and 3.0268 at ss_cold (3.03 in the last CI run) in 90 s and 100 s, two runs at
once. The hit bench holds its 32 real cells the same way; ``signoff sim signoff/grey-well.toml
hit --corner tt`` printed every figure to the last digit as with ``.ic``, in 525 s against 558 s
with ``.ic`` (both beside six other runs).

Access
------

The access deck now also uses KLU. ``signoff sim`` of a scratch configuration with the KLU deck
at tt and ff_hot gave the same figures as the sparse deck (read_access_ns 1.843 and 1.394,
bitline_swing_v 1.2974 and 1.3685) in 79 s and 73 s against 212 s and 190 s (two runs at once
beside six others, schematic).

Hit
---

The hit bench's deck now uses KLU. ``signoff sim signoff/grey-well.toml hit`` at tt and ff_hot
with and without it printed the same figures to the last digit; it took 429 s against 509 s at tt
and 280 s against 335 s at ff_hot (schematic, up to eight runs at once).

Read SNM
--------

Each sample sweeps the rotated butterfly twice over plus and minus VDD over root 2. Most of a
sample's time is the two sweeps, because every sweep point solves the sensor that biases the
well as well as the cell (about 19 Newton iterations a point with signoff's start-up file). The
sweep step went from 2 mV to 5 mV. On a copy of the run deck of sample 1 at tt under signoff's
start-up file, the read SNM moved from 354.172 to 354.166 mV and the run from 10.2 s to 4.6 s.
``signoff sim signoff/grey-well.toml snm --corner sf_cold --samples 30`` with the 5 mV deck gave
a worst of 256.08 mV at sample 29, as in the last CI run, in 3 minutes 21 seconds for the 30
samples (6.7 s a sample against 12.8 s in that run, schematic).

The hit bench's bisections behind the rows (upset thresholds, and the detection threshold at
the held code) now run until their bracket is 3 % wide, eight steps for the brackets in use,
against six steps (6.7 % and up to 9 %) before; the detection threshold at the untrimmed code 8,
printed for the datasheet, keeps six. At fs_hot this took 77 trials against 65 and moved the
p-well flag delay from 18.16 to 18.60 ns, since the upset threshold it is measured at came down
from 35.13 to 34.00 uA (``signoff sim signoff/grey-well.toml hit --corner fs_hot``, schematic).
A maximum step of 1 ns in place of 0.5 ns was also tried there: it gave the same figures within
0.05 ns and took 398 s against 396 s in the last CI run, so the step stays.

Revision C benches
------------------

Each bench that revision C adds has a ceiling, checked against the clean-clone run below:

.. list-table::
   :header-rows: 1

   * - bench
     - ceiling, core-minutes
     - measured before the run
   * - write trip (``signoff/bitcell.toml``), one DC sweep a side a sample, 150 samples
     - 5
     - 2.3 (five corners, two runs at once, ``signoff sim signoff/bitcell.toml write_trip``)
   * - short hits (two bisections of the hit bench a corner, five corners)
     - 5
     - about 4.5 (four trials of about 6.8 s a well and corner, est. from the trials at sf_cold)
   * - DRC, LVS and extraction of ``signoff/bitcell.toml``
     - 2
     - under 0.1 (5 s of checks, ``signoff run signoff/bitcell.toml``)

The ten-cycle pattern deck (``python3 tools/write_memory_benches.py cost``) was timed at tt with
the hardened cell from its schematic and from its extraction before the cells got their layout
keys, each run with five hit-bench runs at once on the 8 cores: 96.0 s and 98.3 s. The
extraction adds capacitors and no nodes, so the pattern runs' cost stays that of the circuit.
The hit bench's trials took about 12 s each once the cells were drawn and hardened (about 8.7 s
before), so the slice's load cells of a strap span were merged into one instance (6.8 s a trial
at sf_cold, the figures unchanged within their resolution).

Last CI run
-----------

The clean-clone run of ``.ci/run`` on 2026-12-25 at commit 736cf6c (empty HOME, 8 cores, ``-j 7``
from ``tools/jobs.py``, nothing else running) took 4019 s, 67 minutes of wall time, and ended
with exit 0: SIGNOFF PASS for the sensor and bitcell configurations, and SIGNOFF OPEN for the
main one, whose only failed row, ``sensor_rest_p_105c`` (19.68 against 20), stands in
``signoff/pending``. 48 of its 49 rows were met and every planted fault was caught. Its runs
(extracted sensor blocks, the cells from their extraction with the substrate wiring on the
wells, the rest from the schematics), from ``python3 tools/ci_cost.py build/signoff/grey-well
build/signoff/sensor build/signoff/bitcell --title "clean-clone CI run at 736cf6c" --detail
pattern,pattern_inverse``:

.. list-table:: clean-clone CI run at 736cf6c
   :header-rows: 1

   * - bench
     - runs
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - sum
     - peak MB
   * - access
     - 5
     - 1.7
     - 1.9
     - 1.6
     - 1.8
     - 1.6
     - 8.7
     - 2185
   * - dip
     - 5
     - 0.3
     - 0.5
     - 0.3
     - 0.3
     - 0.3
     - 1.6
     - 148
   * - flow
     - 1
     - 2.0
     - 
     - 
     - 
     - 
     - 2.0
     - 582
   * - hit
     - 5
     - 11.9
     - 11.4
     - 12.4
     - 12.0
     - 11.9
     - 59.6
     - 754
   * - logic
     - 1
     - 0.0
     - 
     - 
     - 
     - 
     - 0.0
     - 14
   * - logic, fault flag_sampled_before_synchroniser
     - 1
     - 0.0
     - 
     - 
     - 
     - 
     - 0.0
     - 14
   * - model
     - 5
     - 3.0
     - 3.0
     - 2.8
     - 3.0
     - 2.9
     - 14.7
     - 824
   * - model, fault replica_drawn_long
     - 5
     - 2.9
     - 2.9
     - 3.3
     - 3.4
     - 3.0
     - 15.5
     - 824
   * - pattern
     - 5
     - 21.6
     - 23.5
     - 19.6
     - 21.6
     - 18.3
     - 104.7
     - 2194
   * - pattern (temp 105)
     - 1
     - 
     - 
     - 17.3
     - 
     - 
     - 17.3
     - 2193
   * - pattern_inverse
     - 5
     - 17.5
     - 19.3
     - 16.8
     - 19.1
     - 15.9
     - 88.6
     - 2194
   * - powerup
     - 5
     - 0.1
     - 0.1
     - 0.2
     - 0.1
     - 0.1
     - 0.8
     - 148
   * - powerup (samples)
     - 150
     - 5.1
     - 4.8
     - 5.5
     - 4.4
     - 4.1
     - 23.9
     - 148
   * - powerup, fault trigger_on_wrong_tap
     - 5
     - 0.1
     - 0.1
     - 0.2
     - 0.1
     - 0.1
     - 0.8
     - 148
   * - sensor (samples)
     - 300
     - 5.1
     - 4.8
     - 4.7
     - 4.7
     - 4.5
     - 23.9
     - 148
   * - snm (samples)
     - 150
     - 4.5
     - 4.4
     - 3.7
     - 2.9
     - 3.5
     - 19.1
     - 143
   * - trim
     - 1
     - 3.2
     - 
     - 
     - 
     - 
     - 3.2
     - 847
   * - write_trip (samples)
     - 150
     - 0.4
     - 0.4
     - 0.4
     - 0.5
     - 0.4
     - 2.0
     - 32
   * - all
     - 800
     - 
     - 
     - 
     - 
     - 
     - 386.4
     - 2194

.. list-table:: clean-clone CI run at 736cf6c, pattern, pattern_inverse
   :header-rows: 1

   * - run
     - minutes
     - time points
     - rejected
     - iterations a point
   * - pattern ff hot
     - 19.6
     - 16304
     - 19 %
     - 4.97
   * - pattern ff hot temp 105
     - 17.3
     - 16180
     - 19 %
     - 4.97
   * - pattern fs hot
     - 18.3
     - 15871
     - 19 %
     - 4.80
   * - pattern sf cold
     - 21.6
     - 17347
     - 20 %
     - 5.66
   * - pattern ss cold
     - 23.5
     - 17682
     - 21 %
     - 5.49
   * - pattern tt
     - 21.6
     - 16646
     - 19 %
     - 5.04
   * - pattern_inverse ff hot
     - 16.8
     - 16320
     - 19 %
     - 4.98
   * - pattern_inverse fs hot
     - 15.9
     - 15861
     - 19 %
     - 4.81
   * - pattern_inverse sf cold
     - 19.1
     - 17421
     - 20 %
     - 5.71
   * - pattern_inverse ss cold
     - 19.3
     - 17661
     - 21 %
     - 5.52
   * - pattern_inverse tt
     - 17.5
     - 16594
     - 19 %
     - 5.06

The sum is 386.4 core-minutes against the budget of 200, about 193 minutes on two cores against
CI's 120 (listed as ``ci/budget``); the run at 5d1ceb5 took 426.7. The pattern runs took 210.6 of
it against 228.5 there, at nearly the same time points (15861 to 17682), and the hit bench 59.6
against 56.9. The short hits were not timed apart in this run; at 5d1ceb5 they took about 5.3
core-minutes (est. from the average trial) against their ceiling of 5. The write trip took 2.0
against its ceiling of 5, and the bitcell configuration's DRC, LVS and extraction 5 s against 2
minutes. No run was made on two cores.
