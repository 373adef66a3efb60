Bulk built-in current sensor
============================

The sensor biases the array wells and raises an alarm when a photocurrent lifts the p-well or
pulls down the n-well. It follows the double-access bulk built-in current sensor of
"Experimental validation of a Bulk Built-In Current Sensor for detecting laser-induced
currents", section III, with the p-well pre-biased just below its trigger after "On the influence
of triple-well technology on laser fault injection and laser sensor efficiency", section IV.
Four leaf blocks are wired together in ``gw_sensor``: the bias (``gw_wellbias``), the sensor
itself (``gw_bbics``), its power-up hold (``gw_porhold``) and the test injector
(``gw_injector``).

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
     - PWREF
     - inout
     - p-well reference: MNR's gate and drain, fed with 2 I_R by MPQ in gw_wellbias
   * - gw_bbics
     - HOLDP, HOLDN, HOLDR
     - in
     - the gate voltages of the three hold mirrors, from gw_wellbias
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
   * - gw_wellbias
     - PWREF, HOLDP, HOLDN, HOLDR
     - out
     - see above
   * - gw_porhold
     - HOLDP
     - in
     - I_R mirror gate, which times the hold
   * - gw_porhold
     - POR
     - out
     - high while VDD is below about 1.05 to 1.2 V and for a hold time after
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

The architecture lists gw_wellbias with a POR input and gw_porhold with no bias input. The
design inverts this: the hold time of gw_porhold is charged from an I_R mirror, so the hold runs
only while I_R flows, and it is long enough for PWREF to settle at every corner. gw_wellbias
needs no start-up aid and has no POR input. HOLDR is a third hold gate that the architecture did
not list (see the n-well trigger below). The architecture also puts MNR, the replica of MN2, in
gw_wellbias; it sits in gw_bbics, so that MN2 and MNR are drawn common centroid in one row of one
leaf, and gw_wellbias feeds it through PWREF.

Bias
----

A master current of about 4.6 uA at 1.8 V runs from VDD through eight res_high_po segments
(about 31 kohm each) into sixteen diode-connected nfet_01v8 units (HOLDN). One unit of twice the
length (MNS) takes about 1/32 of it as I_R (about 0.2 uA at tt) through a 1 um / 4 um lvt pmos
diode (MPR, HOLDP). MPQ, two MPR units, mirrors 2 I_R into MNR, 96 diode-connected nfet_01v8_lvt
units of 4 um / 1 um that sit in gw_bbics beside MN2. Their gate is PWREF: about 0.26 V at tt,
0.36 V at ss and -40 C, 0.18 V at ff and 85 C and 0.21 V at fs and 85 C (sensor bench). The
array's n+ junctions draw tens of nA from PWREF through the legs at 85 C, and 2 I_R leaves them a
smaller share of the replica's current than I_R did. A 45 um square
mim capacitor on PWREF keeps its impedance near 10 kohm over a 50 ns pulse, because the hit
current returns through it. I_R itself needs to be known only roughly, since both the p-well
trip margin and the hold ratios are ratios of matched devices.

p-well trigger
--------------

The p-well legs run from PWTAP to PWREF, so the p-well rests at PWREF. They are a series chain of
res_high_po units (0.35 um / 1.6 um, about 2.5 kohm): a base of 21 units and legs of 4, 2 and 1
units and of two units in parallel (half a unit), each shorted by an nfet_01v8 switch (MN1,
2 um / 0.15 um) when its bit is 0. Code 15 is 28.5 units (about 71 kohm) and code 0 is the base
alone, in steps of about 2 %. The n-well sets the held code (7 to 12 over the corners), and at
those codes the p-well keeps the 23 to 27 units that the first legs (a base of 12 and binary legs
of 1 to 8 units) gave at the codes they held. Poly keeps the gate area of the legs off the p-well
and tracks the injector's poly over process.

MN2 is eight MNR units (32 um / 1 um lvt) on the p-well tap and pulls OUTA low. At rest it carries
its share of 2 I_R (32 of 384 um, I_R / 6) lifted by its drain voltage, which a 4.4 um / 2 um lvt
pmos mirror of MPR (nominally 8.8 I_R) sources into OUTA: 20.6 to 40 times MN2's rest current at
85 C over the corners and samples. At 16 um, the first width, MN2 carried the hold about 28 mV
higher at 85 C, so a hit at fs_hot found the tap clamped by the array's junctions only about
50 mV above the trip and OUTA slewed for 11 ns (design notes, "The p-well at 85 C"). The hold pmos is 2 um long because at
rest it sits in triode, where its drain takes half of the channel charge: a 9 um / 4 um device
loads OUTA with about 60 fF over the first 0.1 V of its fall. MN2 flips the latch when its
current passes the hold, that is when the p-well has risen
n (kT/q) ln(I_hold W_R / (I_R W_2)) plus its drain-induced offset above PWREF: about 0.1 V at
-40 C and 0.15 V at 85 C. The drain of MN2 sits near VDD and that of MNR at PWREF, which makes MN2
rest at about 1.4 times its share at 1.62 V and 2.4 times at 1.98 V (ff_hot), so the rest ratio
is least at ff_hot and the trip margin greatest at fs_hot.

n-well trigger
--------------

The n-well legs are pfet_01v8 devices from NWTAP to VDD, a base of eight units in one device and
binary legs of 1, 2, 4 and 8 units (0.42 um / 1.8 um), on when their TRIM bit is 0. MP2 is four
4 um / 1 um lvt pmos units on the n-well tap and pulls OUTB high against the n-side hold. That hold
has two parts. Four nfet units on HOLDR copy the current of MPRN, one MP2 unit whose gate sits two
master segments below VDD (about 0.28 V at tt), so the n-well trips near that drop and the ratio
of hold to rest current stays above 20 from sf and -40 C to fs and 105 C. One master unit on HOLDN
is a floor that keeps the n side fast at ss and -40 C, where the replica's current is small.

Latch, reset and outputs
------------------------

OUTA and OUTB carry only the trigger drains, the hold mirrors, the reset devices and the
minimum-size feedback pair. The feedback is lvt and 0.5 um long (MNA 0.42 um, MPB 2 um wide), so
regeneration starts after about 0.4 V of swing. MP3 and MN3 force the latch to no alarm while RST
or POR is high (sky130_fd_sc_hd nor2 and inverter). FLAG is OUTA through an inverter of an lvt
pmos (3 um / 0.35 um) and a weak nfet (0.42 um / 0.5 um), so that FLAG rises after a smaller fall
of OUTA (0.45 ns sooner at sf_cold and 0.9 ns at fs_hot than with a 1.5 um pmos and a minimum
nfet, extracted probe); the nfet only clears FLAG at reset.
The kit's inv_1 has an hvt pmos and switches at 0.61 V at sf and -40 C, where OUTA reaches that
level only at the end of the regeneration. ALARM is an or2 of FLAG and ALARM_IN.

Power-up hold
-------------

gw_porhold compares half of VDD (res_high_po divider) with an nfet threshold against a long lvt
pmos load, so DETB follows VDD from about 0.4 V and falls once VDD passes about 1.05 V (ff and
85 C) to 1.2 V. A standard pmos on DETB then lets two series I_R mirror units charge a 22 um
square mim capacitor, and POR falls about 11 us later at tt, twice the time PWREF needs to
settle from zero. A dip of VDD below the trip point clears the capacitor at once.

Injector
--------

gw_injector switches eight res_high_po units (0.69 um / 37.5 um, about 18.2 kohm) from VDD to
PWTAP and three parallel chains of three units (one unit) from NWTAP to VSS, for reference
currents near 10.5 uA and 80 uA at tt. With the drawn cell's C_pw (1.9 to 2.5 pF) the p-well's
time constant through the legs is about three times the 50 ns pulse, so the trim moves the
p-well threshold little and the p-well reference must carry the charge itself; with ten units
the search found no code at ss_cold. The n-well's reference decides the held code, 3 to 10 over
the corners (hit bench probes, design notes, "Revision C: the slice's load, the drawn cell and
the hardening").

Layout
------

``tools/draw_sensor.py`` draws the four blocks with gdstk into ``build/gds`` (``make gds``), and
every device size of the schematics is one entry of its table ``SIZES``. Each block is one row of
devices under a routing channel. Every terminal rises on metal 2 to a metal 3 track of its net,
and a track spans only the terminals of its net. The mim capacitors sit above the channel with
their bottom plate on the VSS track and their top plate strapped down on metal 4. Every transistor
has a body tap along its lower edge, the pmos of a group share one n-well tied to VDD, and the kit
cells sit between two ``tapvpwrvgnd_1`` cells. Every port is labelled on its metal 3 track.

.. image:: sensor_layout.png

The matched parts are drawn from one unit each, in rows with a dummy at both ends:

* MN2 and MNR are one row, common centroid: a dummy, 48 MNR fingers, four MN2 fingers, the
  devices on OUTA, four MN2 fingers, 48 MNR fingers and a dummy, all of one 4 um / 1 um lvt unit.
  The dummies are shorted units of the same size.
* The p-well legs are one chain of 28 res_high_po units and a parallel pair, the four leg
  switches one row, and the fifteen n-well leg units one row of single pmos devices.
* The 17 injector units are one row.

The devices on OUTA (MNA, the flag inverter, MP3, MPH, MPB) sit between MN2's halves, and the
devices only on OUTB (the n-side holds, MN3 and MP2) ahead of the trigger row, so that OUTA spans
its own devices and MN2; its metal 3 track and OUTB's each have an empty track above them. The
extracted OUTA wiring went from 17.5 fF (47 um track past the n-side holds, next to OUTB's) to
15.0 fF, 2.1 fF of it to OUTB, while OUTB's grew from 14.0 to 23.9 fF, under the 25 fF of the
architecture's budget (Magic's extraction of this drawing in ``signoff sim signoff/grey-well.toml
sensor``).

The hold pmos MPH is one 4.4 um finger, as simulated in the schematic. Two narrow fingers
extract as two narrow devices that hold more current (at 3.8 um: a trip margin of 156.0 mV
against 149.8 mV at fs_hot without mismatch).

.. list-table:: drawn blocks (the sensor configuration in the clean-clone CI run at b9973b2)
   :header-rows: 1

   * - block
     - size (um)
     - area (um2)
     - wiring (fF)
   * - gw_injector
     - 47.05 x 49.55
     - 2331.1
     - 90.8
   * - gw_porhold
     - 81.03 x 60.23
     - 4880.1
     - 182.6
   * - gw_wellbias
     - 85.60 x 87.73
     - 7510.1
     - 325.8
   * - gw_bbics
     - 316.05 x 30.14
     - 9527.2
     - 636.8

``signoff/sensor.toml`` checks DRC (the kit's KLayout deck and Magic's full rules) and LVS of
the four blocks, and holds the p-well trip margin of the extracted sensor (90 to 160 mV, 30
samples at each corner). It runs the sensor bench of the main configuration
(``tools/sensor_bench.py``, which maps the bench's device probes onto the extracted blocks); its
p-well trip margins over the 150 samples spanned the same 98.95 to 155.53 mV (worst at fs_hot
sample 9) as those of the separate p-well deck it replaced in the clean-clone CI run at 760a431
(``signoff run signoff/sensor.toml`` after the change, extracted layout).

The trip margin is read on a ramp, so it includes the latch delay, and wiring on OUTA and OUTB
adds to it. About 20 fF on each raises the margin by about 6 mV at ss_cold, so each is held
under 25 fF. The extracted gw_bbics carried 17.5 fF of wiring on OUTA and 14.0 fF on OUTB, 4.2 fF
of it between the two, before the redesign, and carries 15.0 and 23.9 fF, 2.1 fF between them,
after it (above). Magic extracts the poly resistors as the fixed-width models
res_high_po_0p35 and res_high_po_0p69, which leave the trip margin unchanged.

.. list-table:: p-well trip margin (mV), 30 samples a corner, extracted layout against schematic, before the redesign
   :header-rows: 1

   * - corner
     - layout, least to greatest
     - layout, mean
     - schematic, least to greatest
     - schematic, mean
   * - tt
     - 115.9 to 128.4
     - 123.0
     - 113.2 to 124.5
     - 119.1
   * - ss_cold
     - 99.9 to 115.0
     - 108.4
     - 92.2 to 103.8
     - 98.8
   * - ff_hot
     - 128.8 to 141.2
     - 135.7
     - 130.8 to 142.7
     - 136.3
   * - sf_cold
     - 98.9 to 112.2
     - 106.5
     - 93.3 to 106.3
     - 99.7
   * - fs_hot
     - 142.9 to 155.5
     - 149.5
     - 142.9 to 155.1
     - 148.9

The layout column and the block figures are from ``signoff run signoff/sensor.toml -j 2`` at
f19fba4, with the separate p-well deck that the sensor configuration then used, and the
schematic column from ``signoff sim ... --schematic --samples 30 -j 2`` of that deck on the same
netlists.

Extracted blocks in the main configuration
------------------------------------------

``signoff/grey-well.toml`` gives the four blocks their layout keys, so every bench there
simulates Magic's extraction of ``build/gds`` (``make gds`` first) in place of the schematics.
None of the four schematics carries estimated wiring, and LVS would refuse an ideal capacitor.

Extraction renumbers the devices and splits MN2 into its four fingers, while the nets keep their
schematic names. A device probe such as ``@m.x1.xbbics.xmn2...[id]`` is therefore mapped by
``tools/probes.py`` onto the netlist that is simulated. It stands where that netlist has the
instance. Otherwise it becomes the drawn devices of the same model, gate, channel ends and
length, either all of them (MN2's fingers, whose currents add as magnitudes because ngspice gives
id the same sign whichever end is called the drain) or one unit where the schematic device is
one of several equal units (MP2A, MND0). The mapping refuses a netlist whose drawn width differs
from the schematic's by more than 1%. The sensor bench runs through ``tools/sensor_bench.py`` for
this, and the hit bench maps its injector-leg probes the same way. On the schematics both give
exactly the figures of the plain deck.

.. list-table:: sensor bench, 30 samples a corner, least to greatest, extracted against schematic
   :header-rows: 1

   * - corner
     - p-well trip (mV)
     - n-well drop at the trip (mV)
     - p-side hold over rest, 85 C and 105 C
     - n-side hold over rest, 85 C and 105 C
   * - tt
     - 116.7 to 127.7 (115.6 to 122.7)
     - 369.8 to 388.0 (359.1 to 379.4)
     - 34.1, 40.1 (33.6, 40.0)
     - 209, 129 (203, 123)
   * - ss_cold
     - 100.1 to 112.2 (92.2 to 102.3)
     - 612.0 to 638.0 (581.7 to 608.7)
     - 40.5, 52.3 (38.6, 50.1)
     - 368, 168 (367, 172)
   * - ff_hot
     - 129.8 to 141.5 (132.5 to 142.2)
     - 333.3 to 360.7 (330.6 to 358.2)
     - 26.0, 25.0 (26.9, 26.4)
     - 163, 104 (155, 99)
   * - sf_cold
     - 98.2 to 110.4 (93.5 to 103.7)
     - 679.8 to 705.1 (644.7 to 674.8)
     - 32.2, 36.0 (32.3, 35.9)
     - 1200, 450 (1167, 448)
   * - fs_hot
     - 143.3 to 154.1 (144.1 to 154.1)
     - 232.6 to 264.7 (229.6 to 259.0)
     - 39.9, 47.8 (38.5, 47.2)
     - 33.0, 24.6 (31.4, 23.4)

The hold ratios are the least of the 30 samples. PWREF moves by 1 mV or less at every corner
(371.6 to 381.8 mV at ss_cold). The drawn MN2 rests about 13 % higher than the schematic's
single 16 um device, because the model's threshold terms follow the width of each finger, and
this costs the p-side ratio about 1 at ff_hot.

The extracted runs are ``signoff sim signoff/grey-well.toml sensor --corner C --samples 30``
(``-j 1`` to ``-j 3``) at 97f716b. The schematic column is the same command at b7d6609, and the
command bench of a7e61ce gave the same figures on the schematics at ff_hot.

The n-well drop at the trip rises by 30 to 35 mV at ss_cold and sf_cold, and at sf_cold two of
the 30 samples exceed the 700 mV of the cold row (705.1 mV at sample 24). In that sample the
n-well falls about 1.6 mV/ns at the trip, because at code 15 the base leg alone carries the ramp
and saturates. OUTB leaves 0.1 V at a drop of 621 mV (610 mV in the schematic run of the same
sample number), and FLAG follows 39.8 ns later against 31.0 ns, so the latch delay adds 64 mV
against 49 mV. The extraction puts 18.9 fF of wiring on OUTB and 20.4 fF on OUTA, 5.2 fF of it
between the two.

.. list-table:: hit bench, one run a corner, extracted against schematic
   :header-rows: 1

   * - corner
     - held code
     - C_pw code 15 (pF)
     - R_leg, Z_ref (kohm)
     - p-well ratio
     - p-well flag delay (ns)
     - n-well ratio
     - n-well flag delay (ns)
   * - tt
     - 13 (13)
     - 1.09 (1.06)
     - 61.8, 9.8 (61.8, 10.4)
     - 0.156 (0.134)
     - 11.6 (8.9)
     - 0.142 (0.128)
     - 5.7 (3.8)
   * - ss_cold
     - 15 (14)
     - 1.24 (1.20)
     - 74.3, 9.1 (72.1, 9.6)
     - 0.275 (0.226)
     - 19.3 (15.1)
     - 0.134 (0.134)
     - 10.6 (6.7)
   * - ff_hot
     - 12 (11)
     - 0.95 (0.91)
     - 39.0, 10.7 (37.2, 11.3)
     - 0.154 (0.142)
     - 10.2 (7.5)
     - 0.174 (0.194)
     - 4.6 (3.2)
   * - sf_cold
     - 15 (14)
     - 0.91 (0.87)
     - 67.6, 9.9 (65.5, 10.4)
     - 0.302 (0.267)
     - 19.5 (15.0)
     - 0.102 (0.102)
     - 8.2 (4.9)
   * - fs_hot
     - 12 (11)
     - 1.27 (1.22)
     - 27.8, 9.9 (26.4, 10.5)
     - 0.426 (0.365)
     - 26.1 (18.2)
     - 0.145 (0.145)
     - 5.6 (4.0)

The extracted runs are ``signoff sim signoff/grey-well.toml hit --corner tt,ss_cold,fs_hot -j 3``
and ``--corner ff_hot,sf_cold -j 2``,
and the schematic figures are those of the table under Figures, which ``--schematic`` runs of the
mapped probes repeated at tt and fs_hot. R_leg moves by 0 to 3 % only,
since the extracted res_high_po_0p35 and res_high_po_0p69 call the same model at the same width.

The p-well flag delay at fs_hot misses its 20 ns limit. At the upset threshold (35.1 uA) PWTAP
rises identically in both netlists and stops at 0.430 to 0.434 V from 45 ns on, clamped by the
array junctions. OUTA then falls more slowly in the extraction: at 50 ns it is still at 1.29 V,
where the schematic has flipped to 6 mV, and it crosses VDD/2 at 55.6 ns against 47.8 ns. The
held code does not cause it, since the schematic gives 18.1 ns at code 12 as well. The same
slower latch leaves 0.5 to 0.7 ns of margin to the limit at ss_cold and sf_cold, where the
extraction also holds code 15, the last one. Besides the
wiring, the drawn MPH is one 9 um finger with 2.7 um2 of drain on OUTA, where the schematic's
junction values assume two fingers sharing 1.3 um2.

Power-up at tt (``signoff sim signoff/grey-well.toml powerup --corner tt --samples 30 -j 2``,
extracted) raises no alarm after either ramp in any of the 30 samples, detects the hit and clears
after the reset, as the schematic does. The trim search at tt (``make rtl``, then ``signoff sim
signoff/grey-well.toml trim --corner tt -j 1``, extracted) ends with search_ok = 1 at code 13
after 13.06 us, the n-well reference deciding the code, exactly as the same run with
``--schematic`` does.

Bench loads and hold currents
-----------------------------

The sensor, snm and powerup benches run the sensor without the array, so the array's well
junctions are a load of their own, ``gw_array_load``. It holds one kit device for each device of
a cell at that device's bias, with nf set to the number of cells (256 bitcells and 16 replica
cells, or 255 bitcells in the snm bench, whose cell under test is the 256th). Every bitcell
holds a '0' on one side and a '1' on the other, so the count does not depend on the data.
Widths, areas and perimeters are those of gw_bitcell times the count, with the '0' nodes and
sources at VSS, the '1' nodes and the bit lines at VDD, and the pull-up sources at VDD. The
kit's devices count the gate edge in pd and ps (permod 1) and take the width off again, so one
device of nf fingers carries exactly the sidewall of the separate devices. The p-well to deep
n-well and deep n-well to substrate junctions stay the benches' capacitors.

.. list-table:: array well current at fs and 85 C, no mismatch (scratch DC sweep)
   :header-rows: 1

   * - well bias
     - cells as transistors
     - gw_array_load
     - 272 gw_cell_load
     - former lumped devices
   * - p-well 0.2 V
     - 53.7 nA
     - 55.0 nA
     - 72.5 nA
     - 18.7 nA
   * - p-well 0.3 V
     - 0.680 uA
     - 0.681 uA
     - 0.911 uA
     - 0.231 uA
   * - p-well 0.4 V
     - 8.36 uA
     - 8.35 uA
     - 11.2 uA
     - 2.81 uA
   * - n-well 0.4 V below VDD
     - 2.49 uA
     - 2.49 uA
     - 3.32 uA
     - 0.0028 uA

The transistor column is one gw_bitcell and one gw_replica_cell with their storage nodes forced
by sources, scaled by 256 and 16. The former lumps had 75 um2 of n+ and 30 um2 of p+ without
sidewall, so they carried a third of the array's p-well current and about a thousandth of its
n-well current. gw_cell_load, which the hit bench's slice uses, carries a third more than the
transistors, because each of its narrow devices takes only 0.42 um of gate edge off a whole
cell's perimeter. The transistor cells also show about 2 nA out of the p-well at 0 V, which is
the simulator's gmin across their roughly 1,050 reverse-biased junctions.

The sensor bench now measures both hold currents. After each rest run at 85 C and at 105 C it
connects OUTA and OUTB to a VDD/2 source (a resistor altered from 1e12 to 1e-3 ohm) and reads
the current of MPH on the p side and of MNH and the four MNHR units on the n side. The rest
currents are those of MN2 and of the four MP2 units, 0.49 us after a reset.
``tools/sensor_bench.py`` adds each side's devices as magnitudes and prints the hold and rest
currents and their ratios (``tests/test_sensor_bench.py``). The bench used to take the p-side
hold as nine times MPR's current. At fs_hot without mismatch MPH holds 0.950 uA at 85 C, which
is 6.7 times the 0.142 uA of MPR in the former deck's run.

.. list-table:: sensor, snm and powerup, 30 samples, extracted sensor blocks, least to greatest
   :header-rows: 1

   * - figure
     - tt, before
     - tt, after
     - fs_hot, before
     - fs_hot, after
   * - p-well trip margin (mV)
     - 115.9 to 128.3
     - 118.9 to 129.8
     - 142.9 to 154.3
     - 160.8 to 172.1
   * - n-well drop at the trip (mV)
     - 361.9 to 386.4
     - 360.7 to 386.5
     - 225.9 to 260.6
     - 225.0 to 258.8
   * - PWREF (mV)
     - 279.9 to 289.5
     - 279.4 to 289.6
     - 227.4 to 238.1
     - 212.9 to 224.0
   * - p-side hold over rest, 85 C and 105 C, least
     - 33.3, 39.7
     - 31.2, 43.9
     - 39.4, 47.3
     - 41.8, 61.3
   * - n-side hold over rest, 85 C and 105 C, least
     - 198, 122
     - 194, 119
     - 31.5, 23.6
     - 29.9, 22.7
   * - p-side hold at 85 C (uA)
     -
     - 0.995 to 1.384
     -
     - 0.815 to 1.140
   * - n-side hold at 85 C (uA)
     -
     - 0.988 to 1.474
     -
     - 2.80 to 3.93
   * - read SNM (mV)
     -
     -
     - 349.3 to 429.9
     - 350.3 to 431.0
   * - alarms after the ramps and after the reset
     -
     -
     - 0, 0
     - 0, 0

The runs are ``signoff sim signoff/grey-well.toml sensor --corner C --samples 30 -j 2`` and
``signoff sim signoff/grey-well.toml snm powerup --corner fs_hot --samples 30 -j 2``, before at
819306c and after at 4ee071e, with the four sensor blocks extracted and the rest from the
schematics. The other corners after the change are in the next table. The time per sample did
not change beyond the noise of a loaded machine: 3.2 and 3.0 s for the sensor bench at fs_hot,
2.8 and 3.1 s at tt, 7.3 and 6.6 s for snm and 6.1 and 5.7 s for powerup (ngspice's elapsed
time, before and after).

.. list-table:: sensor bench after the change, other corners, 30 samples, least to greatest
   :header-rows: 1

   * - corner
     - p-well trip (mV)
     - n-well drop (mV)
     - PWREF (mV)
     - p-side hold over rest, 85 C and 105 C
     - n-side hold over rest, 85 C and 105 C
   * - ss_cold
     - 101.6 to 114.9
     - 597.1 to 618.8
     - 371.6 to 381.8
     - 42.6, 65.6
     - 357, 166
   * - ff_hot
     - 138.1 to 150.1
     - 326.7 to 357.6
     - 196.6 to 206.3
     - 22.2, 25.0
     - 154, 99.6
   * - sf_cold
     - 100.1 to 114.7
     - 663.4 to 683.7
     - 322.5 to 333.1
     - 26.9, 34.0
     - 1151, 439

These come from ``signoff sim signoff/grey-well.toml sensor --corner ff_hot,ss_cold,sf_cold
--samples 30 -j 2`` at 4ee071e. Its table marks the n-well row of 450 mV as missed at sf_cold,
because one run over several corners holds every row at all of them; that row applies at tt,
ff_hot and fs_hot only, where it is met. The measured p-side hold makes ff_hot the closest
corner for the rest ratio, 22.2 at 85 C against 20 (25.8 with the nominal nine I_R in the CI
run at 760a431). ``signoff sim signoff/grey-well.toml powerup --corner ff_hot --samples 30 -j 2``
raised no alarm after either ramp or after the reset.

The p-well trip margin at fs_hot now misses its 160 mV limit in every sample, and the sensor
configuration (``signoff sim signoff/sensor.toml sensor --corner fs_hot --samples 30 -j 2``,
161.1 to 172.5 mV) misses with it. In sample 9 PWREF falls from 238.1 to 224.0 mV and PWTAP at
rest from 235.7 to 218.7 mV, while the level at which FLAG rises stays at 390.1 and 390.8 mV. At
rest the array's n+ junctions draw about 75 nA out of PWREF through the legs, half of I_R, so
MNR runs at less than I_R and PWREF sits below its replica level, and the legs drop 5 mV more.
MN2 trips where its current passes the hold, which does not follow PWREF, so the whole shift
adds to the margin. The design is unchanged here. This is the p-well at 85 C of the
architecture's revision B as drawn, and the row is listed in ``signoff/pending``.

Hit bench start and slice trip margin
-------------------------------------

The hit bench's trials used to reset the sensor at 10 ns and fire the pulse at 30 ns. Probe runs
of its deck without a pulse (scratch script, 600 ns, extracted sensor blocks, no mismatch, the
held code) gave the offsets below from each node's level at 590 ns. The reset's edges move HOLDP
by about 3 mV at 16 ns, and at 30 ns OUTA is still 1.2 to 1.8 mV high, OUTB 0.3 to 1.3 mV low
and HOLDR up to 0.44 mV off, while HOLDP is within 0.1 mV. The figures of 4 to 9 mV in the
earlier notes came from schematic probes with the first hold pmos. The trials now hold OUTB low
by a switch through the operating point, as the cells are held, and RST stays low.

.. list-table:: offset from the settled level (mV), reset at 10 ns or OUTB held
   :header-rows: 1

   * - node
     - tt, reset, 16 ns
     - tt, reset, 30 ns
     - tt, OUTB held, 30 ns
     - fs_hot, reset, 16 ns
     - fs_hot, reset, 30 ns
     - fs_hot, OUTB held, 30 ns
   * - HOLDP
     - +3.23
     - -0.10
     - 0.00
     - +2.78
     - +0.05
     - -0.01
   * - HOLDR
     - -6.59
     - +0.08
     - +0.02
     - -7.01
     - +0.44
     - +0.05
   * - OUTA
     - +27.3
     - +1.17
     - 0.00
     - +24.4
     - +1.76
     - +0.01
   * - OUTB
     - -40.6
     - -1.29
     - 0.00
     - -39.7
     - -0.30
     - -0.01

``signoff sim signoff/grey-well.toml hit --corner C -j 1`` before (819306c) and after (33f4512,
the bench of 4ee071e less a comment) gave the same figures at tt and fs_hot except the flag
delays and the p-well tap share, which moved by 0.06 % or less: the p-well delay went from
10.655 to 10.654 ns at tt and from 24.207 to 24.196 ns at fs_hot, the n-well delay from 4.985 to
4.985 ns and from 4.842 to 4.839 ns. On the drawn sensor the reset 20 ns before the pulse thus
shortened the p-well delay by 0.05 % at most, not by 0.3 to 0.6 ns. The bench's wall time was
443 and 428 s at tt, and 484 and 392 s at fs_hot, on a machine with a load near 12.

The hit bench also prints ``pwell_trip_slice_mv``, the slow-ramp trip margin of the p-well at
code 15 on the slice that the hits see. It gave 124.1 mV at tt and 172.9 mV at fs_hot (the runs
above), against 118.9 to 129.8 and 160.8 to 172.1 mV for the sensor bench on gw_array_load. At
fs_hot the slice's gw_cell_load draws a third more junction current, which lowers the rest level
further. The ramp takes about 11 s of the run.

The p-well at 85 C
------------------

In the clean-clone CI run at b439841 the p-well flag took 24.17 ns at fs_hot and the slow-ramp
trip margin reached 172.1 mV there (finding C4). The design notes ("The p-well at 85 C") give
the waveforms of that case and every change tried. What was kept: MN2 at 32 um with MNR at 96
units on 2 I_R, the two in one row of gw_bbics, common centroid, with the devices on OUTA between
MN2's halves; the hold pmos at 4.4 um; the flag inverter's pmos at 3 um and its nfet 0.5 um long;
the n-well injector leg at 4/3 of a unit and the p-well legs re-cut (21 units and 4, 2, 1, 0.5), so
that the held codes run from 7 to 12; and the hit bench's search at the test control's counts.

The figures below are from the clean-clone run of ``.ci/run`` at commit b9973b2 (2026-12-24),
with the four sensor blocks extracted from their drawing and the array and periphery from their
schematics; the hit bench one run a corner, the sensor bench 30 samples a corner.

.. list-table:: hit bench, one run a corner, extracted sensor blocks
   :header-rows: 1

   * - corner
     - held code
     - C_pw code 15 (pF)
     - R_leg, Z_ref (kohm)
     - slice trip margin (mV)
     - p-well read upset (uA)
     - p-well ratio
     - p-well flag delay (ns)
     - p-well tap share
     - n-well ratio
     - n-well flag delay (ns)
   * - tt
     - 9
     - 1.16
     - 65.1, 8.4
     - 120.7
     - 35.1
     - 0.145
     - 10.72
     - 0.68
     - 0.206
     - 5.97
   * - ss_cold
     - 12
     - 1.32
     - 75.4, 7.9
     - 105.2
     - 16.9
     - 0.285
     - 18.95
     - 0.63
     - 0.173
     - 8.59
   * - ff_hot
     - 7
     - 1.04
     - 49.1, 9.0
     - 137.6
     - 59.7
     - 0.110
     - 7.91
     - 0.58
     - 0.250
     - 4.81
   * - sf_cold
     - 11
     - 0.99
     - 66.8, 8.4
     - 102.7
     - 12.3
     - 0.324
     - 19.56
     - 0.76
     - 0.149
     - 8.69
   * - fs_hot
     - 7
     - 1.35
     - 44.8, 8.5
     - 151.9
     - 33.9
     - 0.304
     - 18.47
     - 0.37
     - 0.197
     - 5.54

.. list-table:: sensor bench, 30 samples a corner, least to greatest, extracted sensor blocks
   :header-rows: 1

   * - corner
     - p-well trip (mV)
     - PWREF (mV)
     - p-side hold over rest, 85 C
     - p-side hold over rest, 105 C
     - n-well drop at the trip (mV)
   * - tt
     - 117.0 to 125.7
     - 256.7 to 267.7
     - 26.9 to 33.0
     - 31.1 to 38.4
     - 365.8 to 386.3
   * - ss_cold
     - 101.5 to 111.3
     - 353.1 to 364.3
     - 32.3 to 40.1
     - 40.5 to 50.4
     - 608.1 to 626.4
   * - ff_hot
     - 130.1 to 140.9
     - 173.9 to 185.0
     - 20.6 to 26.0
     - 20.4 to 26.7
     - 333.1 to 359.3
   * - sf_cold
     - 99.5 to 109.6
     - 304.5 to 315.5
     - 26.1 to 32.4
     - 28.7 to 35.2
     - 672.2 to 688.4
   * - fs_hot
     - 144.6 to 153.5
     - 201.1 to 213.3
     - 30.1 to 37.3
     - 36.4 to 46.1
     - 232.7 to 261.2

The sensor configuration's run of the same bench on the drawn sensor alone gave 99.5 to
153.3 mV, and its DRC, LVS and extraction passed (gw_bbics 316.05 um x 30.14 um, 9527 um2,
636.8 fF of wiring; gw_wellbias 7510 um2, 325.8 fF). The n-side hold over rest is at least 31.9
at 85 C and 23.8 at 105 C (fs_hot sample 10). Every row is met, with little room in three: the
p-well flag delay at sf_cold (19.56 ns against 20), the p-side hold over rest at ff_hot and 105 C
(20.4 against 20) and the n-well drop at sf_cold (688.4 mV against 700). The error model's share
of dies whose p-well reference finds no code is below 1e-35 at every corner (4.5e-36 at ss_cold,
1.1e-180 at sf_cold; model bench of the same run), because the p-well flags many codes below the
held one; the n-well, which sets the held code, is not modelled.

Figures before the redesign
---------------------------

These figures describe the sensor before the redesign above (MN2 at 16 um, the first legs and
injector). In the clean-clone run at b439841 (2026-12-24), with the array's junctions on the
sensor bench and the hit trials started without a reset, the worst hit bench figures were a
p-well flag delay of 24.17 ns and a p-well ratio of 0.430, both at fs_hot. The figures below are
from the clean-clone run of ``.ci/run`` at commit
760a431 on 2026-12-23,
before the array's junctions and the measured holds came into the sensor bench (above), with
the four sensor blocks extracted from their drawing and the array and periphery from their
schematics: the hit bench one run a corner, the sensor bench the worst of 30 samples at each
corner. The schematic figures of the same sizes stand in brackets; they come from ``signoff sim
signoff/grey-well.toml hit`` runs before the layout keys and before the bisections were resolved
to 3 %.

.. list-table:: hit bench, one run a corner, extracted sensor blocks (schematic)
   :header-rows: 1

   * - corner
     - held code
     - C_pw code 15 (pF)
     - R_leg, Z_ref (kohm)
     - p-well ratio
     - p-well flag delay (ns)
     - n-well ratio
     - n-well flag delay (ns)
   * - tt
     - 13 (13)
     - 1.09 (1.06)
     - 61.7, 9.8
     - 0.145 (0.124)
     - 10.7 (8.5)
     - 0.136 (0.128)
     - 5.0 (3.6)
   * - ss_cold
     - 15 (14)
     - 1.23 (1.20)
     - 74.3, 9.1
     - 0.266 (0.226)
     - 17.8 (14.2)
     - 0.125 (0.134)
     - 7.3 (6.2)
   * - ff_hot
     - 11 (11)
     - 0.95 (0.91)
     - 36.8, 10.7
     - 0.136 (0.130)
     - 9.1 (6.8)
     - 0.179 (0.174)
     - 4.0 (3.0)
   * - sf_cold
     - 15 (14)
     - 0.91 (0.87)
     - 67.6, 9.9
     - 0.302 (0.267)
     - 18.3 (14.4)
     - 0.099 (0.102)
     - 7.1 (4.7)
   * - fs_hot
     - 12 (11)
     - 1.26 (1.22)
     - 27.2, 10.0
     - 0.431 (0.365)
     - 24.2 (16.5)
     - 0.134 (0.145)
     - 4.8 (3.7)

R_leg is read at 1 kHz as the voltage across the legs per ampere into PWTAP, so at 85 C it
includes the array junctions that the pre-biased well forward-biases (27 kohm at fs_hot against
about 57 kohm of poly). The same junctions take part of the hit current at hot corners: the tap
share at the detection threshold is 0.26 at fs_hot and 0.45 at ff_hot, against 0.64 at tt, and
they set the p-well flag delay at fs_hot, where the tap stops rising at 0.43 V. The read upset
threshold of the p-well, at which the flag delay is taken, is 12.0 uA at sf_cold, 16.6 uA at
ss_cold, 34.0 uA at fs_hot and 35.1 uA at tt.

.. list-table:: sensor bench, 30 samples at each corner, extracted sensor blocks
   :header-rows: 1

   * - figure
     - worst
     - range
   * - p-well trip margin, slow ramp, code 15
     - 154.3 mV (fs_hot sample 9)
     - 99.0 to 154.3 mV
   * - n-well drop at the trip, slow ramp, code 15
     - 386.4 mV (tt) and 698.9 mV (sf_cold sample 16)
     - 225.9 to 698.9 mV
   * - PWREF
     - 381.8 mV (ss_cold)
     - 203.0 to 381.8 mV
   * - p-side hold over rest, 85 C and 105 C
     - 25.8 and 24.6 (ff_hot sample 15)
     -
   * - n-side hold over rest, 85 C and 105 C
     - 31.5 and 23.6 (fs_hot sample 11)
     -

Supply dip
----------

A dip of VDD below the trip point of gw_porhold discharges its delay capacitor at once. POR then
resets the latch, which clears a standing alarm, and holds it after VDD is back until the
capacitor has recharged from I_R. A hit inside that hold is not latched. A dip that stays above
the trip point leaves the latch as it was. A standing alarm is therefore lost in a dip below the
trip point, and a system that must keep it has to capture ALARM outside the macro.

The dip bench (``benches/dip.sp``) runs gw_sensor at code 15 with the array's junctions on its
taps (gw_array_load, as in the sensor and power-up benches), and the well-to-well and deep
n-well junctions are the capacitors of the power-up bench. Its first version carried
gw_cell_load's areas and perimeters summed over the 272 cells on two off transistors; with
gw_array_load the blind window after a 1.0 V dip moved from 12.98 to 12.75 us at ss_cold and
from 8.61 to 8.38 us at sf_cold and stayed the same at the other corners (``signoff sim
signoff/grey-well.toml dip model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot`` at 6fd489f with the
change, extracted sensor blocks). A hit is 35 uA into PWTAP for 50 ns at half height with
1 ns edges, about the p-well read upset threshold of the hit bench at tt (35.1 uA). The
injector's reference pulse is not used, because at fs_hot it did not set the latch at code 15 in
the bench's first version (commit 316e2a7).

.. list-table:: dip bench timeline, from the operating point at full VDD
   :header-rows: 1

   * - time
     - event
   * - 0.1 us
     - RST for 0.1 us, which defines the latch
   * - 1 us
     - hit, which sets the alarm
   * - 3 us
     - VDD falls in 1 us to 1.0 V or 1.2 V, stays there 1 us and returns in 1 us
   * - 6 us
     - VDD is back (t_back)
   * - t_back + 0.3 us
     - ALARM read (``alarm_after_dip_1v0``, ``alarm_after_dip_1v2``)
   * - t_back + 0.4 us
     - RST for 0.1 us
   * - t_back + delay
     - hit; the trial flags when FLAG is high 1 us after it and was low from 0.2 us after the reset up to it

Every trial is a run of its own with a single hit after the dip, because hits during the hold
would charge PWREF while it settles. The first trial puts the hit 60 us after VDD is back and must
flag (rows ``dip_detects_after_1v0`` and ``dip_detects_after_1v2``). The delay is then bisected
between 1 us and 60 us to 0.25 us, and the blind window (``blind_window_us_1v0``,
``blind_window_us_1v2``) is the least delay found to flag. A window of 1 us means that the first
hit after the reset was flagged. The alarm must stand before the dip (rows ``dip_latch_set_1v0``
and ``dip_latch_set_1v2``), since otherwise the alarm after the dip says nothing.

.. list-table:: dip bench, extracted sensor blocks
   :header-rows: 1

   * - corner
     - alarm after the dip, 1.0 V and 1.2 V
     - blind window, 1.0 V (us)
     - blind window, 1.2 V (us)
     - wall time (s)
   * - tt
     - 0, 1
     - 9.8
     - 1 or less
     - 16.8
   * - ss_cold
     - 0, 0
     - 13.0
     - 12.8
     - 21.9
   * - ff_hot
     - 0, 1
     - 7.5
     - 1 or less
     - 17.3
   * - sf_cold
     - 0, 1
     - 8.6
     - 1 or less
     - 18.0
   * - fs_hot
     - 0, 1
     - 12.3
     - 1 or less
     - 18.2

The figures are from ``signoff sim signoff/grey-well.toml dip --corner C -j 1`` at commit
d4439e4, tt alone and the other corners two at a time, with the four sensor blocks extracted and
the two kit inverters that load FLAG and ALARM from their schematic. Every row was met. The dip to
1.0 V passes below the trip point at every corner, so the alarm is cleared and the latch is
held for 7.5 to 13.0 us after VDD is back. The dip to 1.2 V stays above the trip point except at
ss_cold, where the trip point is about 1.2 V and the dip acts as the one to 1.0 V. Each corner
takes 10 runs for the 1.0 V dip and 2 for the 1.2 V dip where the alarm stands, and under a third
of a core-minute in all.

A probe run of the same deck at ss_cold with the hit 1 us after VDD was back showed FLAG high for
the length of the pulse, with PWTAP at 0.72 V, and low again after it. MN2 overpowers MP3 while a
large hit lasts at -40 C, but the latch is not set, so ALARM can pulse during the hold.

Open items
----------

* The read upset threshold of the p-well is 12.3 uA at sf_cold and 16.9 uA at ss_cold (clean-clone
  CI run at b9973b2) against the 18 uA of the cell hardening, which is not done; the p-well flag
  delay there (19.56 and 18.95 ns) keeps no quarter of margin under 20 ns.
* C_pw at code 15 at ss_cold is 1.32 pF against the 1.14 pF budget, with MN2's larger gate, and
  the tap share at 85 C (0.37 at fs_hot, 0.58 at ff_hot) is below the 0.9 budget and the issue's
  aim of 0.5.
* MN2's rest current follows its drain voltage (VDD), so the p-side hold over rest is least at
  ff_hot (1.98 V) and the trip margin greatest at fs_hot (1.62 V); both rows hold with little
  room. A cascode that holds MN2's drain off VDD was tried and slowed the flag.
* gw_cell_load, the slice's load cells, carries about a third more junction current than the
  transistor cells at 85 C, so the hit bench's hot corners see slightly too much bypass.
