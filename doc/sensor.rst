Bulk built-in current sensor
============================

The sensor biases the array wells and raises an alarm when a photocurrent lifts the p-well or
pulls down the n-well. It follows the double-access bulk built-in current sensor of
"Experimental validation of a Bulk Built-In Current Sensor for detecting laser-induced
currents", section III. Three leaf blocks are wired together in ``gw_sensor``: the sensor itself
(``gw_bbics``), its power-up hold (``gw_porhold``) and the test injector (``gw_injector``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - block
     - port
     - direction
     - function
   * - gw_bbics
     - NWTAP, PWTAP
     - inout
     - array n-well and p-well taps
   * - gw_bbics
     - TRIM0 to TRIM3
     - in
     - trim code, leg k is on when TRIMk is 0 (untrimmed code 8)
   * - gw_bbics
     - RST, POR
     - in
     - either one high resets the latch to no alarm
   * - gw_bbics
     - ALARM_IN
     - in
     - alarm chain input
   * - gw_bbics
     - FLAG
     - out
     - the sensor's own latch state, high on alarm
   * - gw_bbics
     - ALARM
     - out
     - FLAG or ALARM_IN
   * - gw_porhold
     - POR
     - out
     - high while VDD rises and for a hold time after the detector trips
   * - gw_injector
     - INJ_P
     - in
     - high connects VDD to PWTAP through R_inj,p
   * - gw_injector
     - INJ_N
     - in
     - high connects NWTAP to VSS through R_inj,n
   * - all
     - VDD, VSS
     - supply
     - 1.62 V to 1.98 V

Topology
--------

MN1 (nfet_01v8, gate at VDD) ties PWTAP to VSS and MP1 (pfet_01v8, gate at VSS) ties NWTAP to
VDD. Each is a base leg plus binary legs of 1, 2, 4 and 8 unit devices. The base leg is one
device with the conductance of eight units, so code 15 (base only) is the most sensitive code
and code 0 (all 23 units) the least sensitive. One code serves both wells.

MN2 (nfet_01v8_lvt, W 60 um) senses PWTAP and pulls OUTA low. MP2 (pfet_01v8_lvt, W 2 um,
L 0.35 um) senses NWTAP and pulls OUTB high. They work against a cross-coupled latch whose
no-alarm state (OUTA high, OUTB low) is held only by long devices: a 2 x 20 um pfet on OUTA
(about 0.3 uA) and a 20 um nfet on OUTB (about 3 uA). The alarm state is held by minimum
devices, so the latch resolves towards alarm whenever it is left unreset at power-up.

MP3 and MN3 force the latch to no alarm while RST or POR is high (sky130_fd_sc_hd nor2 and
inverter). FLAG is OUTA through an inverter and ALARM is an or2 of FLAG and ALARM_IN.

gw_porhold compares half of VDD (res_high_po divider) with an nfet threshold, which trips near
1.1 V at tt and tracks the threshold of the bias legs. Once tripped, a 0.5 uA long pfet charges a
mim capacitor for about 300 ns before POR falls. A dip of VDD below the trip point clears the
capacitor at once and asserts POR again.

gw_injector switches one unit res_high_po (w 0.69 um, l 37.5 um, about 18.2 kohm) from NWTAP to
VSS and five units in series from VDD to PWTAP, so R_inj,p / R_inj,n is 5.

Sizing
------

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - MN1 unit
     - 2 x (0.42 / 17)
     - about 345 kohm, so that code 8 gives about 23 kohm and a 50 ns threshold near 16 uA with 1.3 pF
   * - MN1 base
     - 0.42 / 4.2
     - eight units in one device, which keeps steps under 6 % at code 15
   * - MP1 unit, base
     - 0.42 / 1.8, 0.42 / 0.22
     - about 66 kohm a unit and 4.4 kohm at code 8, for an n-well threshold near 5 times the p-well's
   * - MN2
     - 60 / 0.15 lvt
     - about 0.3 uA at 0.28 V, against the 0.3 uA hold of the OUTA pfet
   * - MP2
     - 2 / 0.35 lvt
     - about 3 uA at 0.36 V, against the 3 uA hold of the OUTB nfet
   * - injector units
     - 0.69 / 37.5 res_high_po
     - I_ref,p = (VDD - V_trig) / 91 kohm, about 16.7 uA at tt

Note that the kit bins stop at L = 20 um, so longer devices are series stacks.

Measured figures
----------------

All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - corner
     - command
   * - read_snm_mv, wells through the sensor at code 8
     - 416.9 mV
     - tt, no mismatch
     - ``signoff sim signoff/grey-well.toml snm --corner tt --samples 0``
   * - p-well trigger voltage (current ramp into PWTAP over 20 us)
     - 0.275 V
     - tt, 27 C, 1.8 V
     - scratch deck, plain ngspice with the lumped well loads
   * - n-well trigger drop (current ramp out of NWTAP)
     - 0.357 V
     - tt, 27 C, 1.8 V
     - same scratch deck

The read SNM agrees with a largest-square search on the two read transfer curves of the bare
cell (416.6 mV at tt).

Open items
----------

What the later runs show, and what is still open (schematic figures):

* The powerup bench runs at every corner with its 30 samples. In the signoff runs of ``.ci/run``
  on a clean clone (2026-12-23) the latch comes up without alarm after both ramps at tt, ss_cold
  and sf_cold, but in alarm after the 1 ms ramp at ff_hot and fs_hot (85 C): the reset is
  released near 1.1 V, long before the slow ramp ends, and the weak latch then loses to the
  low-Vt trigger's leakage. powerup_quiet stands in ``signoff/pending``; the revision B hold
  currents are meant to clear it.
* The p-well junction loads no longer stop the solver: the kit's pw2dn and ps2dn diodes were
  replaced by their capacitances at 1.8 V reverse bias (design notes, "The kit's isolated p-well
  resistor and well diodes stop ngspice"), and the 50 ns hit runs at every corner.
* The 50 ns detection threshold against code is measured by the hit bench at the held code and
  at code 8 at every corner (doc/hit_bench.rst). The trigger voltages at 85 C have no bench of
  their own yet; revision B's sensor bench prints the slow-ramp trip margins.
