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
* MN2 passes the hold current at the slow-ramp trip margin ΔV, so
  I_hold = I_2,rest exp(ΔV / (n kT/q)), and its excess over the hold,
  I_hold (exp((v - ΔV) / (n kT/q)) - 1), discharges OUTA. The charge never goes below zero,
  since the hold pmos holds OUTA at VDD.
* The latch flips when that charge reaches Q_latch within 100 ns of the pulse start (the hit
  bench reads FLAG up to then). The least such I is the model's threshold.
* The threshold spread combines the trip margin's mismatch spread σ_ΔV (latch offset, trigger
  and replica mismatch together, as the slow ramp sees them) with the noise:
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
   * - ΔV
     - gw_sensor alone on lumped well loads, slow ramp of the sensor bench, tap level when FLAG
       passes VDD/2, less V_rest of the slice
   * - σ_ΔV
     - the same ramp over 8 mismatch samples (seeds 1001 to 1008)
   * - I_2,rest, n kT/q
     - MN2's id and id / gm 5 ns before the hit's start, after the reset, on the slice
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

1. gw_sensor alone: ΔV at the corner and at 27 C, 1.8 V, nominal and over the samples, and
   Q_latch nominal.
2. The slice with gw_sensor (the hit bench's deck without KLU, which breaks ``.noise``): trim
   search at the corner's process with 27 C and 1.8 V, by bisection over the codes (code 15
   first, then halving, so the held code has flagged and the code below has not).
3. Block simulations at 27 C and 1.8 V at code 15, and the injector's reference current.
4. Block simulations and ``.noise`` at the corner and the held code; the model.
5. The transistor threshold by the hit bench's method at the corner and held code: bisection to
   3 % of the least 50 ns pulse that sets FLAG within the window, FLAG low before the pulse, from a
   bracket of the model's threshold over and times 1.25, widened where a bound does not hold.
6. The read upset threshold at the held code (word line 8 pulsed for 2 ns every 20 ns), by
   bisection to 15 %, for p_miss.

p_miss is printed for a hit at this read upset threshold. The idle upset threshold is not run.

Printed figures
---------------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``threshold_error_pct``
     - \|model - transistors\| / transistors x 100
   * - ``p_miss``
     - missed-detection probability at the held code for a hit at the read upset threshold
   * - ``no_code_share_pwell``
     - share of dies whose code 15 does not flag the p-well reference
   * - ``model_threshold_ua``, ``transistor_threshold_ua``
     - the two thresholds
   * - ``model_threshold_static_ua``, ``model_threshold_plain_ua``
     - the model without the latch's charge, and the architecture's closed form
   * - ``threshold_sigma_ua``, ``threshold_worst_sample_ua``
     - σ_I, and the highest threshold over the samples
   * - ``code``
     - held code (nan if no code flags; the comparison then runs at code 15)
   * - the rest
     - the parameters above, and ``bench_seconds``

Results
-------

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
     - time (s)
   * - tt
     - 13
     - 4.57
     - 5.11
     - 10.6
     - 3.79, 3.69
     - 0
     - 9e-183
     - 196
   * - ss_cold
     - 15
     - 3.97
     - 4.69
     - 15.4
     - 3.35, 3.35
     - 0
     - 1e-41
     - 183
   * - ff_hot
     - 11
     - 7.76
     - 7.76
     - 0
     - 6.24, 4.66
     - 0
     - 0
     - 194
   * - sf_cold
     - 15
     - 3.17
     - 3.65
     - 13.0
     - 2.74, 2.74
     - 0
     - 0
     - 182
   * - fs_hot
     - 12
     - 14.94
     - 14.13
     - 5.7
     - 11.70, 7.16
     - 0
     - 3e-52
     - 213

The runs are ``signoff sim signoff/grey-well.toml model --corner C --out build/signoff/model_C -j 1``
at 6376318 (the bench of this commit), two corners at a time, with the four sensor blocks extracted and the array from its
schematic. The times are those the bench prints (``bench_seconds``), beside one other run.

The transistor threshold is the least amplitude found to flag, as in the hit bench. At ff_hot
that was the model's own value, the first point of the bisection, and 7.54 uA did not flag, so
the error reads 0 at the 3 % resolution.

The first cut, the static form (the well reaching ΔV by the end of the pulse, with the
junctions), read 3.79 uA at tt against 5.15 uA (26.4 % low) and 11.66 uA at fs_hot against
14.17 uA (17.7 % low). A probe run of the slice at tt showed the tap peaking 27 mV above the
ramp's trip margin at the transistor threshold, while OUTA took until 95 ns to flip, so the latch's
charge was added. A second cut took the hold current as MPH's current after the reset, which is only
MN2's rest current, since MPH is in triode at rest, and read 16.7 uA at tt. The hold current is now
MN2's current at the trip margin. The junction term matters at 85 C. At fs_hot it moves the
threshold from 7.16 to 11.70 uA, because at the trip the array's n+ junctions take 7.0 uA.

Circuit fault
-------------

No circuit fault for this row is in place yet. The first candidate drew the decoupling capacitor
on PWREF 15 um square instead of 45 um, in the schematic and in the drawing. The model tracked
it: in ``signoff sim ... model --corner tt`` on a patched copy, Z_ref rose from 9.8 to 33.8 kohm,
both thresholds fell (model 4.22 uA, transistors 4.72 uA), and the error stayed at 10.6 %.

Limits
------

* The bench takes about 200 s a corner on one core, over its 2 minute budget. The search (five
  240 ns runs) and the two bisections on the slice take most of it.
* Q_latch is taken from a fast pull on OUTA. MN2's excess discharges OUTA over tens of
  nanoseconds, while the hold pmos leaves triode. The model reads 10.6 % low at tt and 13.0 to
  15.4 % low at the cold corners, where the junctions take nothing and the latch's charge carries
  the whole difference from the static form.
* p_miss and the no-code share rest on a normal spread from 8 samples. Both are far below any
  level that counts, so they show only that the margins are many sigma wide.
* The no-code share covers the p-well reference alone. At tt the n-well reference decides the
  code.
