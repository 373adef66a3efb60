Error model
===========

The error model gives the detection threshold of the p-well side of the sensor against trim code,
corner and mismatch, and the probability that a hit at the cell's upset threshold is missed. It is
the package ``model/`` (numpy, scipy), and the command bench ``model`` (``model/bench.py``) takes
its parameters from block simulations at the same corner and compares its threshold with one
transistor threshold of the hit bench's slice. The p-well is modelled because it binds: its upset
threshold is 6 to 30 times lower than the n-well's. The n-well side (MP1 legs, MP2) is not
modelled.

Equations
---------

A hit current I returns through the MN1 legs into PWREF, whose impedance adds to R_leg:

* R = R_leg(code) + Z_ref, with R_leg(code) = R_leg(0) + the sum of R_leg(2^k) - R_leg(0) over
  the legs that are off (bit k = 1).
* The tap rise v above rest follows C_pw dv/dt = I - v / R - I_j(v) during the 50 ns pulse and
  with I = 0 after it. I_j(v) is the current that the array's junctions take from the well.
  Without junctions this gives the architecture's form,
  I_det = (ΔV / R) / (1 - exp(-50 ns / (R C_pw))), which the bench prints as the plain threshold.
* MN2 trips at the tap rise ΔV above rest. The model takes it from the architecture's form, which
  holds while MNR is a matched replica of MN2 (the same length and unit), with the design's width
  ratio W_R / W_2 = 25 x 4 um / 16 um = 6.25:
  ΔV = n (kT/q) ln(I_trip W_R / (I_R W_2)) + V_PWREF - V_rest. I_trip is MN2's current where the
  slow ramp trips and I_R is MNR's current, so the form places the trip above PWREF and the last
  term moves it to the tap's rest level.
* Above ΔV, MN2's excess over the hold pmos, I_hold (exp((v - ΔV) / (n kT/q)) - 1), discharges
  OUTA, with I_hold the current of MPH where the ramp trips. The charge never goes below zero,
  since the hold pmos holds OUTA at VDD.
* The latch flips when that charge reaches Q_latch within 100 ns of the pulse start (the hit
  bench reads FLAG up to then). The least such I is the model's threshold.
* The threshold spread combines the trip margin's mismatch spread σ_ΔV (latch offset, trigger
  and replica mismatch together, as the slow ramp sees them) with the noise. The samples give
  the spread alone, and the mean is the form's:
  σ_I = sqrt(((I(ΔV + σ_ΔV) - I(ΔV - σ_ΔV)) / 2)^2 + σ_n^2).
* σ_n = sqrt(∫ S_i(f) sinc^2(f 50 ns) df), from 1 kHz to 1 GHz, where S_i is the input-referred
  noise density of the well current at PWTAP. The noise is an estimate from ``.noise`` at rest:
  ngspice has no periodic noise analysis and its devices are silent in transient.
* p_miss = P(I_det > I_up) for a normal threshold of mean I_det and spread σ_I, at the held code.
* The share of dies with no code is P(I_det(15) > I_ref,p) at 27 C and 1.8 V, for the p-well side
  alone.

Parameters
----------

Every parameter comes from a simulation of the same run, at the corner, on the same netlists as
the hit bench (sensor blocks extracted, array from its schematic).

.. list-table::
   :header-rows: 1

   * - parameter
     - simulation
   * - R_leg(0), R_leg(2^k)
     - AC at 1 kHz on the slice, 1 A into PWTAP, voltage across the legs; codes 0, 1, 2, 4 and 8
   * - Z_ref
     - AC on the slice, magnitude of PWREF's impedance at 1 / (2 π 50 ns)
   * - C_pw
     - AC on the slice, capacitance at PWTAP at 30 MHz, held code
   * - V_rest, I_j(v)
     - DC sweep of a current into the hit span (0 to 8 uA): PWTAP's level and the current that
       does not reach the tap through the straps
   * - I_trip, I_hold
     - gw_sensor alone on the array's junctions (gw_array_load), slow ramp of the sensor bench, MN2's and MPH's
       currents when FLAG passes VDD/2
   * - σ_ΔV
     - the same ramp over 8 mismatch samples (seeds 1001 to 1008), spread of the tap level
       when FLAG passes VDD/2
   * - n kT/q, I_R, V_PWREF - V_rest
     - MN2's id / gm, the sum of the 25 MNR units' currents, and PWREF less the tap, 5 ns before
       the hit's start, after the reset, on the slice
   * - Q_latch
     - gw_sensor alone, the least 5 ns current pulled from OUTA that sets FLAG (bisection to 3 %),
       less I_hold, times 5 ns
   * - S_i(f)
     - ``.noise`` of v(PWTAP) referred to a current source into PWTAP, without KLU
   * - I_ref,p
     - charge of the p-well injector leg over its pulse, at 27 C and 1.8 V

The bench writes them to ``model_parameters.txt`` (corner) and ``model_parameters_test.txt``
(27 C, 1.8 V, code 15) in its run folder, and the threshold against every code to
``model_thresholds.csv``. ``model.parameters.Parameters.read`` refuses a file with a missing or
garbled value.

Mismatch samples
----------------

The header's ``.option seed`` reseeds ngspice at every ``reset``, so ``setseed`` alone draws
the same mismatch each time. Each sample therefore loads gw_sensor with a copy of the header
whose seed is replaced by the sample's fixed seed, and sets ``MC_MM_SWITCH`` to 1. The bench stops
with an error when the samples do not vary.

Bench sequence
--------------

1. gw_sensor alone: the ramp's trip at the corner and at 27 C, 1.8 V, nominal and over the
   samples, and Q_latch nominal. A ramp run stops at 6 us, where every corner has tripped, and
   is repeated to 10 us if it has not.
2. The slice with gw_sensor (the hit bench's deck without KLU, which breaks ``.noise``): block
   simulations at 27 C and 1.8 V at code 15, and the injector's reference current.
3. Trim search at the corner's process with 27 C and 1.8 V, in the test control's sequence (the
   p-well reference pulse, a reset, the n-well reference pulse, 640 ns at the test control's
   counts), by bisection over the codes, so the held code has flagged and the code below has
   not. Code 15 is run only when every code tried below it stayed quiet. Running each pulse
   alone from the first reset would be cheaper, but with the first sensor it held a code one
   above the sequence's at ff_hot.
4. Block simulations and ``.noise`` at the corner and the held code; the model. The leg
   resistances come from one reset, with the trim sources altered between the AC runs.
5. The transistor threshold at the corner and held code: bisection to 3 % of the least 50 ns
   pulse that sets FLAG within the 100 ns window, FLAG low before the pulse, from the model's
   threshold over and times 1.12. Both bounds are run, and a bound that fails becomes the far end
   of the next bracket. The runs stop at the window's end.
6. The read upset threshold at the held code (word line 8 pulsed for 2 ns every 20 ns), for
   p_miss. A read at twice the transistor threshold is run first. If it does not upset the cell
   and p_miss for a hit there is below 1e-12, the bench stops and prints that amplitude as a lower
   bound of the upset threshold and p_miss there as an upper bound. Otherwise the threshold is
   bisected to 15 % between 2 and 16 times the transistor threshold.

The idle upset threshold is not run.

Printed figures
---------------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``threshold_error_pct``
     - \|model - transistors\| / transistors x 100
   * - ``p_miss``
     - missed-detection probability at the held code for a hit at the read upset threshold, or
       its upper bound for a hit at ``upset_read_above_ua``
   * - ``no_code_share_pwell``
     - share of dies whose code 15 does not flag the p-well reference
   * - ``model_threshold_ua``, ``transistor_threshold_ua``
     - the two thresholds
   * - ``model_threshold_static_ua``, ``model_threshold_plain_ua``
     - the model without the latch's charge, and the architecture's closed form
   * - ``upset_read_ua``, ``upset_read_above_ua``
     - read upset threshold where it was bisected, else the read that did not upset (nan in the
       other)
   * - ``threshold_sigma_ua``, ``threshold_worst_sample_ua``
     - σ_I, and the highest threshold over the samples, each sample's ΔV being the form's moved by
       the sample's ramp trip less the nominal one
   * - ``trip_margin_mv``, ``trip_margin_ramp_mv``
     - ΔV of the form, and the nominal ramp's rise above rest at its trip (gw_sensor alone)
   * - ``code``
     - held code (nan if no code flags; the comparison then runs at code 15)
   * - the rest
     - the parameters above, and ``bench_seconds``

Results
-------

In the clean-clone CI run at b9973b2 (the p-well redesign: MN2 at 32 um, MNR at 96 units on
2 I_R, the re-cut legs and the search at the test control's counts; extracted sensor blocks) the
model bench gave:

.. list-table:: model bench, one run a corner, extracted sensor blocks, CI run at b9973b2
   :header-rows: 1

   * - corner
     - code
     - model (uA)
     - transistors (uA)
     - error (%)
     - no-code share
     - time (s)
   * - tt
     - 9
     - 4.88
     - 5.17
     - 5.5
     - 1e-152
     - 183
   * - ss_cold
     - 12
     - 4.28
     - 4.79
     - 10.7
     - 4e-36
     - 193
   * - ff_hot
     - 7
     - 6.18
     - 6.35
     - 2.8
     - 1e-243
     - 184
   * - sf_cold
     - 11
     - 3.19
     - 3.78
     - 15.6
     - 1e-180
     - 186
   * - fs_hot
     - 7
     - 10.32
     - 10.03
     - 2.9
     - 3e-48
     - 201

The planted fault (MNR drawn 4 um long) read 61.9 % at fs_hot and 48.7 % at ff_hot in the same
run, so the row caught it. The no-code share covers the p-well reference alone; the held code is
set by the n-well, which is not modelled.

The ramp deck first loaded the wells with the zero-perimeter lumps that the sensor bench had
before finding C11, and the clean-clone CI run at b439841 ran it so. With gw_array_load, as the
sensor bench now has, ``signoff sim signoff/grey-well.toml dip model --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot -j 8`` (extracted sensor blocks) gave threshold errors of 5.5 %
at tt (8.1 % in that CI run), 13.2 % at ss_cold and sf_cold, 5.8 % at ff_hot (0 %) and 8.9 % at
fs_hot, and the circuit fault (MNR drawn 4 um long) still read 57.4 % at fs_hot on a patched copy.
The tables below are from the earlier runs named under them, before the redesign.

.. list-table:: model bench, one run a corner, extracted sensor blocks
   :header-rows: 1

   * - corner
     - code
     - model (uA)
     - transistors (uA)
     - error (%)
     - static, plain (uA)
     - p_miss
     - no-code share
     - time before (s)
     - time (s)
   * - tt
     - 13
     - 4.72
     - 5.14
     - 8.1
     - 3.77, 3.68
     - 0e+00
     - 3e-154
     - 196
     - 113 (118)
   * - ss_cold
     - 15
     - 4.01
     - 4.62
     - 13.2
     - 3.13, 3.12
     - 0e+00
     - 2e-36
     - 183
     - 139 (144)
   * - ff_hot
     - 11
     - 7.76
     - 7.76
     - 0.0
     - 5.83, 4.47
     - 1e-158
     - 0e+00
     - 194
     - 126 (131)
   * - sf_cold
     - 15
     - 3.15
     - 3.63
     - 13.2
     - 2.42, 2.42
     - 0e+00
     - 0e+00
     - 182
     - 131 (135)
   * - fs_hot
     - 12
     - 15.22
     - 13.98
     - 8.9
     - 10.96, 6.98
     - 1e-109
     - 3e-40
     - 213
     - 114 (118)

The runs are ``signoff sim signoff/grey-well.toml model --corner C --out build/signoff/model_C -j 1``
at 2e4f99e after ``make tables rtl gds``, two corners at a time (tt with ss_cold, ff_hot with
sf_cold, then fs_hot alone), with the four sensor blocks extracted and the array from its
schematic. Other jobs kept the 8 cores' load average near 12 during these runs. The time is the
bench's own (``bench_seconds``), with the wall time of the whole ``signoff sim`` in parentheses.
The times before are the bench's own at 6376318, in runs of the same kind. Every p_miss above is
the upper bound at twice the transistor threshold, since no read there upset the cell.

The transistor threshold is the least amplitude found to flag. At ff_hot that was the model's
own value, the upper bound of the first bracket, and 7.55 uA did not flag, so the error reads 0
at the 3 % resolution. At ss_cold and sf_cold the bisection took the same path from the model's
value, so the two errors are the same ratio.

The form's ΔV differed from the ramp's rise by +0.1 mV at tt, -7.6 mV at ss_cold, +4.5 mV at
ff_hot, -12.3 mV at sf_cold and +18.6 mV at fs_hot. The ramp runs on gw_sensor alone, whose
rest level at 85 C is not the slice's, so the hot figures compare two rest levels.

The first cut, the static form (the well reaching ΔV by the end of the pulse, with the
junctions), read 3.79 uA at tt against 5.15 uA (26.4 % low) and 11.66 uA at fs_hot against
14.17 uA (17.7 % low). A probe run of the slice at tt showed the tap peaking 27 mV above the
ramp's trip margin at the transistor threshold, while OUTA took until 95 ns to flip, so the latch's
charge was added. The junction term matters at 85 C. At fs_hot it moves the threshold from 6.98
to 10.96 uA. The previous model (6376318) took ΔV from the ramp, less the slice's rest level, and
the hold as MN2's current at that margin. It read 10.6 % low at tt, 15.4 % and 13.0 % low at
ss_cold and sf_cold, and 5.7 % high at fs_hot. With the hold taken as MPH's current where the ramp
trips, the latch needs more charge and the cold corners read closer.

Circuit fault
-------------

``tests/faults/replica_drawn_long.patch`` draws the 25 MNR units 4 um long, the length of MPR
and MPQ beside them, instead of MN2's 1 um, in the schematic and in the drawing. Every current in
the form is simulated, but the form keeps the design's W_R / W_2 and so misses the change. In
``signoff sim ... model --corner fs_hot`` on a patched copy (bench of 06e59a5, extracted sensor
blocks) the row failed at 57.4 %. The model read 21.30 uA against 13.54 uA for the transistors
at code 12. MNR's current on the slice fell from 75.7 to 53.2 nA, so the form's ΔV rose from
168.6 to 183.7 mV, while the ramp's trip fell from 150.0 to 134.7 mV. The other corners were
not run with the fault.

The first candidate, the decoupling capacitor on PWREF drawn 15 um square instead of 45 um, was
tracked by the model (Z_ref rose from 9.8 to 33.8 kohm at tt and the error stayed at 10.6 %),
since every parameter that it moves comes from a block simulation.

Limits
------

* The form neglects the drain condition. MN2's drain sits near VDD at rest while MNR's is at
  PWREF, so in a probe run of gw_sensor alone at tt MN2 passed 1.67 times the replica's current
  density at the same gate voltage. I_trip is taken where FLAG passes VDD/2, when OUTA has
  already fallen and MN2's current is below its peak, which offsets most of it.
* The bench takes about 2 minutes a corner on one core (113 to 139 s in the runs above, under a
  load from other jobs). The search's 640 ns runs and the transistor bisection take most of it.
* Q_latch is taken from a fast pull on OUTA. MN2's excess discharges OUTA over tens of
  nanoseconds, while the hold pmos leaves triode. The model reads low at tt and at the cold
  corners, where the junctions take nothing and the latch's charge carries the whole difference
  from the static form.
* p_miss and the no-code share rest on a normal spread from 8 samples. Both are far below any
  level that counts, so they show only that the margins are many sigma wide.
* The no-code share covers the p-well reference alone. At tt the n-well reference decides the
  code.
