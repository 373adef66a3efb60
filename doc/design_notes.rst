Design failures and their fixes
===============================

Each note gives what failed, its cause and the fix. Figures come from the schematic and name
the run that showed them.

Floating bit lines stopped the pulse transient
----------------------------------------------

A first pulse deck drove only the hit column's bit lines and left the other fifteen pairs
floating. ngspice stopped on "timestep too small" as soon as a 200 uA hit lifted the p-well
(scratch run of gw_slice at tt, wells tied to the rails). A bit line held only by reverse
junctions has no DC path. Every bit line of the hit bench is now held at VDD through the
precharge resistance, as in the array.

Metastable cells at the operating point
---------------------------------------

Without initial conditions every bitcell of the slice sits at its metastable point (both
nodes at 0.79 V at tt) and draws crowbar current, and any well movement then flips cells at
random. The hit bench gives every transistor bitcell a stored value by ``.ic``. The memory
benches start from the values that their write cycles set.

The kit's isolated p-well resistor and well diodes stop ngspice
---------------------------------------------------------------

With the wells on the sensor, every p-well hit above about 20 uA stopped ngspice on "timestep
too small" at the instant the hit span's p-well passed 0.1 V (scratch runs of gw_slice at tt
with a stand-in sensor, 50 to 400 uA). Removing parts one at a time showed three causes:

* ``diode_pw2nd_05v5`` has a sidewall built-in potential of 0.2 V, so its capacitance switches
  to the forward-bias form at 0.1 V, where the solver cannot pass.
* ``diode_pw2dn``, also inside ``res_iso_pw``, stops the solver as well, and its DC current is
  so small that a node held only by it is singular at the operating point.
* ``res_iso_pw`` itself is a voltage-dependent behavioural resistor with a kink at zero bias.
  Trapezoidal integration rings there, and it costs about 0.2 s an instance in an 80 ns run
  (336 instances took 65 s against 3 s without them).

The junction loads of the slice (gw_cell_load) and of the lumped benches are now the drain and
source junctions of off transistors, whose BSIM4 junction model passes forward bias. The
p-well strips are resistors at the kit's isolated p-well sheet value ``sw_pw_rs`` with the
temperature coefficients of ``res_iso_pw``, and the p-well to deep n-well junction is its
capacitance from the kit's ``sw_pw_dnw_cj``, taken at 1.8 V reverse bias. The same runs then
passed at 100 and 400 uA. Every simulation also uses Gear integration (``[spice] options``).
The hit bench at ss_cold then stopped the same way in the deep n-well to substrate diode
(``diode_ps2dn``) during the first reset, so that junction is also its capacitance from the kit's
``sw_dnw_sub_cj`` at 1.8 V reverse bias. Note that the voltage coefficients of ``res_iso_pw`` (1.3% a volt, and 3% a volt of deep
n-well bias) are left out by this.

The kit's transistor models stop at a length of 20 um
-----------------------------------------------------

The first p-well bias legs were single devices of 34 and 40 um length, which no model bin
covers, so the netlist did not load. Each unit leg is now two 17 um devices in series.

The kit's 20 um bin fails at ss and -40 C
-----------------------------------------

At ss_cold every run with the sensor stopped: the powerup bench at its operating point and the
hit bench at its first reset edge. A bare device deck showed that ngspice refuses the kit's
model bin for ``nfet_01v8`` and ``pfet_01v8`` of 0.42 x 20 um at ss and -40 C (BSIM4 parameter
check: Pclm is negative), while 10 and 17 um pass at all five corners. The latch hold devices of
gw_bbics and the loads of gw_porhold are now pairs of 10 um devices in series, and the powerup
bench then ran at ss_cold (``signoff sim signoff/grey-well.toml powerup --corner ss_cold
--samples 0``: no alarm after either ramp, alarm cleared after the reset).

A loose tolerance misread the array
-----------------------------------

The first signoff run of ``.ci/run`` read 8 bits wrong in each pattern half at tt, 20 and 12 at
ff_hot and 104 and 100 at fs_hot (schematic, reltol 3e-3 and a 5 ns step limit). The misses
were first put down to a write race: at tt WEN rose at 0.41 ns after CLK while the previous
column's select fell only at 0.45 ns, so the write driver saw the old column for 40 ps.

Waveforms did not bear that out. An eight-cycle probe of the landed circuit at tt and fs_hot
(writes of 0, F, 0, F to addresses 0 to 3, then reads, default tolerance, KLU) showed the
previous column's complement bit line BLB12 untouched in the overlap (1.80 to 1.85 V at tt,
1.62 to 1.68 V at fs_hot): the write driver's stack and the closing pass gate move the line by
less than 10 mV in 40 ps. Every write of that probe landed. The same landed circuit read the
checkerboard half at tt with 12 misses at reltol 3e-3 under KLU against 8 under the sparse
solver, at other addresses (41, 55 and 63 against two others), so the misses followed the
solver and not the circuit.

A run of the inverse half at tt that saved every cell, word line, data line and SAE (the version
with gated selects below, reltol 3e-3, KLU, 132 misses) showed every write landing and every
cell holding its value up to its read. The failing reads were those where SAE rose at 1.33 to
1.35 ns with 0.23 to 0.25 V between the data lines, against 1.56 ns and 1.24 V in the same
reads at the default tolerance: with 80 time points a cycle the integration placed the replica
bit line's fall, and so SAE, up to 0.2 ns early. The same deck at the default tolerance (reltol
1e-3) with a 2 ns step limit read all 128 cycles clean at tt (``signoff sim`` of a scratch
configuration, pattern_inverse, tt), at 976 s against 765 s.

The trapezoidal rule at the default tolerance misread the same way: 56 and 57 bits wrong in
the two halves at fs_hot, where Gear read none (CI cost, section "Pattern").

Fix: the pattern decks run at the default tolerance with a 2 ns step limit, Gear and KLU. The write
overlap was closed as well, since at fs_hot it was down to 20 ps (WEN at 0.52 ns, the old
select falling at 0.54 ns): gw_ctrl now holds every column select off while CLK is low and
until CKD3, three delay cells after the clock edge, and opens the word line one delay cell
later at CKD4. Read access grows from 1.45 to 1.84 ns at tt and from 2.42 to 3.14 ns at
ss_cold (access bench, schematic), inside the 5 ns limit.

The p-well moves more inside the array than at its tap
------------------------------------------------------

Once the bounce figures took every strap-span centre as well as the tap, the inverse half of the
pattern run at ff_hot moved the p-well by 100.6 mV against the 100 mV limit, while its tap moved
71.4 mV (clean-clone signoff run of ``.ci/run`` at commit 1189831, schematic). At tt the centres
moved 93.2 and 96.1 mV in the two halves against 66.9 and 70.5 mV at the tap. The largest step comes at the first access after the start. Cause: each access
swings every bit line of the open row by about 1.3 V (access bench: 1.14 to 1.49 V over the
corners), and the strap spans add their resistance between the coupled charge and the tap.
Fix: bit-line loads in gw_colmux (finding B3 of the design review), in the note "Every access
swung the bit lines of the open row".

Every bitcell metastable at the operating point at ff_hot
---------------------------------------------------------

The clean-clone run of ``.ci/run`` that first ran the pattern decks on KLU failed: the
checkerboard half at ff_hot gave 131.2 mV of p-well excursion (101.7 mV at the tap) against
96.7 mV in a run of the same deck outside signoff, and drew 105.7 uA against 99.8 uA. The same
happened on ten cycles through ``signoff sim`` at ff_hot. Saving the taps, word lines and VDD
current of that ten-cycle run showed VDD delivering 14.7 mA for the whole 40 ns before the first
clock edge, the n-well jumping to 2.047 V (68 mV over VDD) and the p-well falling by 70 mV at
41.1 ns, when the first word line closed and the current dropped to 0.2 mA. An operating point
of the same deck printed every cell's Q and QB at 0.846 V at ff_hot, and 2.8 uA of VDD current at
tt: the operating point at ff_hot needed gmin stepping (the only pattern run of that CI that
did), which drops a ``.nodeset``, so all 256 cells settled at their metastable point and the
first access flipped them all at once.

Fix: the memory benches give each cell's Q and QB, and each output latch, by ``.ic``, which
holds them through the operating point.

Revision B: the sense node, not the trigger, set the dynamic trip
-----------------------------------------------------------------

The first revision B latch held OUTA with four 2 um pfets mirrored from I_R and used standard
pfet and nfet feedback devices. In a scratch run of gw_sensor with lumped well loads (tt,
code 15, 3.8 uA for 50 ns) the p-well reached 0.442 V at the end of the pulse, 0.15 V above its
rest level, and MN2 carried 1.24 uA against 0.78 uA of hold. OUTA fell only to 1.2 V and came
back: the net 0.45 uA discharged about 12 fF at 35 mV/ns, and the standard feedback pmos needs
about 0.9 V of swing before it conducts. Fix: the feedback pair is lvt (0.5 um long, because the
0.35 um lvt pmos leaks tens of nA per um at 85 C), the hold pfet is one device on the sense node,
and MN2 is one two-finger device on one drain. The same run then flagged 3.8 uA at 42 ns into the
pulse, and the 50 ns threshold at code 15 fell from 3.98 to 2.93 uA.

Revision B: the n-well trigger leaked at 105 C
----------------------------------------------

MP2 at 2 um / 0.35 um (lvt) rested at 117 nA at 85 C and 225 nA at 105 C against 1.3 uA of hold
(scratch runs of gw_sensor, tt, after a reset). At 1 um length it rests at 1.2 nA and 3.2 nA.

Revision B: an n-well hit that upset the cell was not flagged
-------------------------------------------------------------

The hit bench at tt (schematic, held code 7) found no flag at 574 uA into the n-well, twice the
upset threshold, while 302 uA flagged. In the waveforms the hit cell's '0' node rose to 2.87 V
within 2 ns and the cell flipped; the photocurrent then returned into the n-well through the
forward-biased drain junction of the flipped node, and the n-well tap fell only to 1.35 V
(0.45 V of drop) against about 0.5 V that the 4 um / 1 um MP2 needed. At ss_cold 269 and 452 uA
upset the cell without a flag. Fix: MP2 is four 4 um units, which trip at about 0.33 V of drop
at tt, and R_inj,n is two units (about 40 uA), so that the search holds a more sensitive code for
the n-well.

Revision B: a fixed n-well hold spread over the corners
-------------------------------------------------------

With a fixed hold current of two master units the sensor bench gave an n-well trip of 130 mV and
a rest-to-hold ratio of 3.8 at fs_hot and 105 C, against a 687 mV trip at sf_cold (schematic,
code 15, no mismatch): the lvt pmos threshold moves by about 0.4 V from sf and -40 C to fs and
85 C. Fix: most of the n-side hold now comes from HOLDR, a replica of one MP2 unit whose gate
sits two master segments below VDD, so the hold follows the pmos over process and temperature.
One master unit stays as a floor that keeps the n side fast at ss and -40 C. The ratio at fs_hot
and 105 C is now 28 without mismatch and 23.4 at the worst of 30 samples.

Revision B: the power-up hold released at 0.3 V on a slow ramp
--------------------------------------------------------------

The powerup bench at ff_hot showed the alarm standing after the 1 ms ramp. In a scratch run of
the same ramp, POR fell at VDD = 0.29 V and the latch settled in alarm. DETB never rose: the
detector's standard pmos load needs about 0.9 V, and below that the detector nfet's leakage at
85 C held DETB low, so the delay capacitor charged from 0.3 V through the new lvt current
sources. Fix: the load is lvt, so DETB follows VDD from about 0.4 V, the discharge nfet is lvt,
and a standard pmos on DETB sits in series with the charging sources. POR now falls at about
1.05 V plus the hold time at ff_hot, and the latch comes up clear.

Revision B: mirror mismatch set the spread of the p-well trip margin
--------------------------------------------------------------------

With 1 um x 1 um mirror pfets (MPR, MPQ) the sensor bench's 30 samples gave a p-well trip margin
from 78.7 mV (ss_cold) up, 38 of 150 values outside 90 to 160 mV; its spread came mostly from
the small reference pfet. At 4 um length the spread fell to 4.4 mV (one sigma, fs_hot) and the
mean rose with the changed mirror current, so the hold was set to four I_R units: 95.2 to
158.0 mV over the 150 samples (sensor bench, schematic).

Revision B: the small-signal well capacitance read the leg's path at 1 MHz
--------------------------------------------------------------------------

At 1 MHz the admittance at PWTAP gave 3.07 pF at code 0 and 1.90 pF at code 15 (tt, schematic),
because the leg and pwref's 4 pF capacitor form a series path whose reactance reads as
capacitance. At 30 MHz the same probe gives 1.10 and 1.03 pF, and at 100 MHz the well's own
resistance starts to hide the far cells (1.01 and 0.99 pF). The hit bench prints C_pw at 30 MHz.

The hit bench searched at the corner's temperature, not at 27 C
---------------------------------------------------------------

The hit bench runs every transient in one libngspice instance and set the temperature with
``option temp`` before ``reset``. The reset restores the deck's own ``.temp`` (the corner's), so
the trim search, meant to run at 27 C and 1.8 V, ran at the corner's temperature. It showed when
pwref at fs_hot sat at 0.220 V in a search run, its 85 C value, against 0.314 V at 27 C: the
ngspice log read "Doing analysis at TEMP = 85" for every requested temperature. Every search of
the first cut's signoff runs (held codes in the README of that time) was made this way; the
thresholds at the corner were at the right temperature. Fix: ``tools/ngshared.py`` sets the
temperature after the reset, and the log then reads 27, 85 and -40 C as asked.

Every access swung the bit lines of the open row
------------------------------------------------

The p-well bounce of the previous note came from the bit lines. A six-cycle probe at tt
(``signoff sim`` of a scratch deck, schematic: F written to address 0 and 0 to address 5, both
read, 0 written to address 0 and read) showed word line 0 above VDD/2 from 1.24 to 1.54 ns
after CLK in every access. In that time the read bit line fell to 0.49 V, and every
half-selected bit line on the '0' side of its cell fell to about 0.05 V, in reads and writes
alike. The p-well tap fell by 70 mV at the first access and the centre of the first strap span
of row 0 by 96 mV, and both returned only when the precharge restored the bit lines. A bit line
falls at about 6 V/ns there, and the stop path from RBL to the word line takes 0.3 ns, so a
shorter replica loop alone could not hold 0.3 V.

Fix: every bit line has a PMOS load of 3.36/0.15 um to VDD in gw_colmux. While the word line is
open, a reading cell pulls its bit line down only to the level where its read current equals the
load current, and this level does not depend on the word-line length. A DC run of one cell's
read path against one load (scratch deck, schematic) put it 157 mV below VDD at tt, 137 mV at
ss_cold, 185 mV at ff_hot, 236 mV at sf_cold and 94 mV at fs_hot. The column mux now reads
through PMOS pass gates on SELB and writes through NMOS pass gates on WSEL. SAE comes from RBL
through a nor2 and a buf_4, because the loads restore the bit lines within about 0.1 ns once the
word line closes, so the sense amplifiers must latch while it is still open. The loads of the
written column are turned off by WCOL.

A first version turned the loads off with the clock-gated write select itself, driven by a
nor3_4. It read every bit right at tt, ff_hot and fs_hot but 144 bits wrong in the inverse half
at sf_cold. The same probe at sf_cold showed why: the write select reached VDD/2 only 2.0 ns
after CLK, while word line 0 was open from 1.81 to 2.24 ns, so the written BLB0 got low only as
the word line closed.
The undriven BL0 of that column, with its load already off, fell to 0.24 V through the cell's
'0' node, and the cell kept its value. WCOL is therefore a separate nor3_2 of the column bits
and the registered write enable without a clock term, and the write select is a nor3_2 on the
pass gates alone, as before. In the same probe WCOL rises over about 1 ns, so the loads are
still partly on while the word line is open. The write driver overcomes them, and they hold the
undriven bit line at 1.27 V at sf_cold and 1.52 V at tt.

With the loads, the probe at tt showed every read and half-selected bit line within 0.16 V of
VDD, the read bit line at 0.15 V below VDD and the data-line split at about 0.1 V when SAE rose.
The read excursions that remain at the span centres follow the word-line edges (+36 mV on the
rise and -38 mV on the fall, settled within 0.3 ns) while the tap moves by under 2 mV. The
largest excursion now comes in the writes, from the four written bit lines that swing fully. The same probe at ff_hot held the read and half-selected bit
lines within 0.19 V of VDD and the undriven bit line of the written column within 0.34 V.

The runs below are ``signoff sim signoff/grey-well.toml`` of the committed decks at commit
f10d366 (schematic, trim code 15, one corner each). The figures before the fix are from the
clean-clone signoff run at commit 1189831.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - errors, false_flags
     - pwell_bounce_mv (before)
     - pwell_tap_bounce_mv (before)
     - nwell_bounce_mv (before)
     - nwell_tap_bounce_mv (before)
     - supply_current_ua (before)
   * - pattern, tt
     - 0, 0
     - 56.3 (93.2)
     - 23.8 (66.9)
     - 17.6 (27.3)
     - 7.5 (22.6)
     - 96.3 (84.3)
   * - pattern_inverse, tt
     - 0, 0
     - 55.4 (96.1)
     - 23.1 (70.5)
     - 17.6 (28.5)
     - 7.9 (23.7)
     - 97.1 (85.0)
   * - pattern, ff_hot
     - 0, 0
     - 64.0 (96.5)
     - 24.6 (67.7)
     - 16.7 (24.1)
     - 6.6 (20.4)
     - 114.8 (99.6)
   * - pattern_inverse, ff_hot
     - 0, 0
     - 64.0 (100.6)
     - 24.6 (71.4)
     - 17.3 (25.2)
     - 7.1 (21.6)
     - 115.6 (100.5)
   * - pattern_inverse, sf_cold
     - 0, 0
     - 50.7 (81.3)
     - 21.3 (62.8)
     - 11.2 (19.9)
     - 6.0 (17.2)
     - 91.0 (69.9)
   * - pattern_inverse, fs_hot
     - 0, 0
     - 48.5 (83.0)
     - 23.2 (60.4)
     - 16.5 (29.3)
     - 8.1 (23.2)
     - 84.1 (76.8)

The access bench at ss_cold gave read_access_ns 3.03 (3.14 before) and bitline_swing_v 0.140
(1.26 before). The p-well now moves by at most 64.0 mV anywhere and 24.6 mV at the tap, 36.6 mV
and 46.8 mV below the old worst figures at ff_hot. The supply current rises by 7 to
21 uA, because each open cell draws its read current through its load for the whole word-line
pulse. ngspice took 722 to 909 s a run, against 825 to 1043 s for the same halves before
(CI cost, section "Pattern"), so the pattern bench costs no more than before.

Revision B: one power-up sample in alarm at ff_hot
--------------------------------------------------

The clean-clone run of ``.ci/run`` at 0998af3 (schematic) brought ff_hot sample 16 up in alarm
after the 1 ms ramp, one of 150 samples. Its deck, rerun with the internal nodes saved, showed
DETB falling at VDD = 1.02 V, POR falling between 1.01 and 1.09 V, and OUTA going to 5 mV within
the same 40 us of ramp, while PWREF sat at 0.167 V. At that supply the master current, and so the
replica-set n-side hold and I_R, are less than half their 1.98 V values. A detector divider at
0.42 of VDD (release near 1.2 V) cleared sample 16 but brought samples 3 and one more at ff_hot
up in alarm (``signoff sim ... powerup --samples 30``, 2 of 150), so it was not kept.

Sample 16's deck was then rerun with the inner currents saved. At the release the holds
dominated both sense nodes: MN2 drew 17.6 nA against a HOLDP mirror of 9 x 83 nA, and 86 nA of
leakage flowed into OUTB against about 370 nA of n-side hold. But ngspice had taken POR, the
reset gates and the latch through their whole swing in one accepted step of 122.9 ns, with no
point in between, and the outcome followed the print step: alarm at 300 and 30 ns, none at 200,
100, 50 and 10 ns. The release lasts about 15 ns and moves a few fC on each small node, under the
default charge tolerance, so the step's error check never rejected it. The divider of attempt 1
had the same cause: rerun at the default tolerance it released at 1.40 V (not 1.2 V), and its
sample 28 came up in alarm with a 122.7 ns step over the release.

Attempt 2 changed the bench, not the circuit: the powerup deck sets reltol 1e-5, which takes the
release in steps of 0.2 to 0.8 ns. OUTA then kicks to 1.085 V and OUTB to -16 mV from the reset
devices' gate feedthrough and settle at 1.079 V and 12 mV, far from the latch's decision point.
``signoff sim signoff/grey-well.toml powerup --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples
30`` (schematic) brought all 150 samples up without alarm, with reset_quiet met, and a rerun of
the 150 decks with the release nodes saved put 5 to 7 points on RSTI's swing at every corner,
OUTA within 3 mV of VDD and OUTB at most 20 mV in the 20 us after release. POR released at
1.05 to 1.10 V at ff_hot, 1.18 to 1.24 V at tt, 1.17 to 1.22 V at sf_cold, 1.21 to 1.26 V at
fs_hot and 1.36 to 1.41 V at ss_cold. The sensor bench at ff_hot (30 samples) and the hit bench
at tt gave the same figures as before. No size in gw_porhold changed.

The trim deck's co-simulation reported a time reversal
------------------------------------------------------

With the revision B sensor, the trim bench at tt (``signoff sim ... trim --corner tt``,
schematic) still read code 13 and search_ok 1, but ngspice printed "Error: time reversal
(7.12578e-07->7.125735505e-07) in Icarus Shim VPI!" after "XSPICE time is behind vtime" at
712.6 ns, and the run counts as failed. A run without the deck's stop on DONE gave the same
message at the same time, so it follows a rejected analog step at a digital event.

The co-simulation cannot take back a step. The control's outputs were given 10 ps of delay, so
nearly every output change came more than 10 ps behind the analog time point already reached,
and d_cosim cut that step back to the output time plus a third of the delay. When the cut step
was itself rejected, ngspice retreated 5.4 ps behind the Icarus time, more than its 1 ps tick,
and the shim reported the reversal. A copy of the run deck stopped at 1 us showed the reversal at
the same 712.6 ns with 10 ps and none with 300 ps. The deck now gives the control's outputs
300 ps, close to a flop's clock-to-output delay in the standard cells, so most outputs reach the
analog side directly. ``signoff sim signoff/grey-well.toml trim --corner tt`` (schematic) then ran
the whole search without the message: code 13 (the bench's own search also 13), DONE at 13.06 us,
search_ok 1, in 7.2 minutes.

The drawn latch's sense nodes carried the full-width wiring tracks
------------------------------------------------------------------

In the first drawn gw_bbics every metal 3 track ran the whole width of the block, which put
58 fF on OUTA and 59 fF on OUTB against a budget of 25 fF. ``signoff run signoff/sensor.toml``
(extracted layout, 30 samples a corner) doubled the spread of the p-well trip margin (standard
deviation 4.5 mV at tt against 2.2 mV on the schematic), and the worst sample came to 156.6 mV
(fs_hot sample 9), 3.4 mV under the limit. The cause was found by trip levels, not waveforms:
runs at ss_cold without mismatch with the extracted gw_bbics gave 115.7 mV, 102.3 mV with its
wiring capacitors removed, and 98.1 mV on the schematic. The margin is read on a ramp, so it
includes the latch's delay, which grows with the load on the sense nodes. Each track now spans
only its own net's terminals and OUTA and OUTB take the lowest tracks, which brought them to
20.4 and 18.8 fF and the spread back to 2.4 to 2.8 mV. No device size was changed. The drawn
sensor still trips about 10 mV later than the schematic at ss_cold, about 6.6 mV of it from the
remaining wiring and about 3 mV from MN2 being four units rather than one 16 um device (schematic
runs of both).

Magic extracts the poly resistors as the kit's fixed-width devices (res_high_po_0p35 and
res_high_po_0p69, with their own contact resistance, sheet value and temperature coefficients),
which LVS accepts as the schematic's res_high_po. The trip margin is the same to 0.1 mV at tt and
ss_cold with either model (schematic runs), but the leg resistance and the injector current will
move, so the hit bench must be rerun once it simulates the drawn blocks.

Revision B: the p-well flag waited on the sense node and on the flag inverter
-----------------------------------------------------------------------------

At ss_cold and sf_cold the p-well flag delay at the upset threshold was 15.1 and 15.0 ns, just
short of a quarter of margin under the 20 ns limit. Probe runs of the hit bench's deck at
ss_cold (code 14, 17.19 uA, schematic) showed the tap rising about 12 mV/ns and MN2 reaching the
hold current 8 ns into the pulse at +95 mV, the slow-ramp trip margin. OUTA then took 6 ns to
fall to half of VDD while the tap rose another 70 mV. The hold pmos (9 um / 4 um) sits in triode
at rest and put about 60 fF of channel charge on OUTA over its first 0.1 V; 5 fF more on OUTA
cost 0.74 ns at sf_cold. The kit inverter behind OUTA has an hvt pmos and switched at 0.61 to
0.68 V at -40 C, which added 1 ns.

The hold pmos is now 3.8 um / 2 um, its width chosen so that the slow-ramp trip margins over 30
samples stay at 92.2 to 155.1 mV (4 um gave 156.7 mV), and FLAG is driven by an inverter with an
lvt pmos of 1.5 um / 0.35 um, which switches at 49 to 65 % of VDD. ``signoff sim
signoff/grey-well.toml hit --corner C`` (schematic, one run a corner) then gave 14.17 ns at
ss_cold, 14.43 ns at sf_cold, 16.49 ns at fs_hot, 8.48 ns at tt and 6.84 ns at ff_hot, with
every other hit row within a quarter of its limit at ss_cold and sf_cold, so the cell was not
hardened. The sensor bench (30 samples at every corner) and the powerup bench (30 samples at tt
and ss_cold) met every row. Tried and dropped: twice the reference current (the trip margin at
fs_hot went to 164.5 mV), a larger or smaller MN2 with its hold, a cascode on MN2's drain and a
smaller MP3 (each 19 ns or more at fs_hot), and a narrower MPB (20.0 ns at fs_hot, because it
must beat up to 8 uA of n-side hold when hot). The 14 ns budget of the flag-delay floor is not
quite reached.

Two bench effects were found on the way and are open. The hit pulse starts 20 ns after the
sensor's reset, and the reset's edges lift HOLDP by 4 mV (ss_cold) to 9 mV (fs_hot, 21 mV with
the old hold pmos), which weakens the hold while it settles. Probe runs with the pulse 400 ns
after the reset gave 14.5, 14.9 and 17.1 ns at ss_cold, sf_cold and fs_hot (15.6, 15.75 and
19.0 ns with the old sizes), so the hit bench's flag delays read 0.3 to 0.6 ns short; the rows
still hold with a settled HOLDP, but the bench has not been changed. The sensor bench takes the
p-side hold as nine times the current of MPR, the mirror's nominal ratio, while an operating
point of the mirror alone and the hit waveform at ss_cold (0.867 uA against I_R = 0.132 uA) put
it near 6.6 I_R, so the printed p-side hold-over-rest ratio is probably a third too high.
Both are closed in "The sensor benches saw a third of the array's junctions" below.

The drawn latch is slower than the schematic's
----------------------------------------------

With the four sensor blocks extracted in the main configuration (drawing and gw_bbics as of
97f716b, before the faster flag path), ``signoff sim signoff/grey-well.toml hit`` gave a p-well
flag delay of 26.1 ns at fs_hot against 18.2 ns on the schematic, over the 20 ns limit, and 19.3
and 19.5 ns at ss_cold and sf_cold against 15.1 and 15.0 ns. A rerun of the fs_hot pulse at the
upset threshold (35.1 uA) with the inner nodes saved showed PWTAP the same in both netlists, at
0.41 V by 40 ns and clamped at 0.430 to 0.434 V by the array junctions from 45 ns, while OUTA fell
more slowly in the extraction: at 50 ns it was still at 1.287 V where the schematic had flipped
to 6 mV, and it crossed half of VDD at 55.6 ns against 47.8 ns. The held code does not explain it
(the schematic gives 18.1 ns at code 12 too). The extraction puts 20.4 fF of wiring on OUTA
(6.1 fF to VSS, 5.2 fF to OUTB, 4.5 fF to VDD), and the drawn MPH was one 9 um finger with
2.7 um2 of drain on OUTA where the schematic assumed two fingers sharing 1.3 um2.

The same slower latch moves the n-well's slow-ramp trip: at sf_cold the drop at the trip rose by
30 to 35 mV and two of 30 samples passed the 700 mV of the cold row (705.1 mV, sample 24). There
the base leg alone carries the ramp at code 15 and saturates, so the n-well falls about 1.6 mV/ns
near the trip, and FLAG followed OUTB's first 0.1 V by 39.8 ns against 31.0 ns on the schematic.
The extracted blocks also hold code 15, the last, at ss_cold and sf_cold.

The drawing of the new hold pmos (3.8 um / 2 um in two fingers sharing the drain) and flag
inverter is the first step; shorter OUTA and OUTB tracks and less OUTA to OUTB coupling are next.
The drawn MN2, four 4 um fingers, also rests about 13 % higher than the schematic's single 16 um
device, because the model's threshold terms follow each finger's width.

The drawn hold pmos as two fingers tripped late
-----------------------------------------------

The new hold pmos (3.8 um / 2 um) was first drawn as two 1.9 um fingers. ``signoff run
signoff/sensor.toml`` passed DRC and LVS but the trip margin row failed at fs_hot sample 9 with
161.3 mV, and every corner's mean rose 4 to 7 mV against the earlier drawing although the OUTA
and OUTB wiring went down. A rerun of the fs_hot deck without mismatch and with OUTA, OUTB and
HOLDP saved gave 156.0 mV against 149.8 mV on the schematic: OUTA left its rest level 3 mV later
in the p-well's rise, the latch then took 1.19 us instead of 0.93 us to raise FLAG, and HOLDP sat
at 1.272 V in both. The two fingers extract as two narrow devices, which hold more current than
the schematic's one 3.8 um device, and putting one 3.8 um device into the extracted netlist gave
exactly 149.8 mV. MPH is now drawn as one finger, as simulated, and the schematic's junction
values describe one finger too. The drawn sensor then gave 98.9 to 155.5 mV over 150 samples
(``signoff run signoff/sensor.toml``, extracted layout), 17.5 fF of wiring on OUTA and 14.0 fF on
OUTB.

The planted circuit fault stopped reaching the simulated circuit
----------------------------------------------------------------

Once the main configuration simulated the extracted sensor blocks, the planted fault
``trigger_on_wrong_tap``, which changed only the schematic of gw_bbics, no longer changed the
circuit that the benches run: signoff extracted the unchanged drawing, matched it against the
patched schematic without a note, and the inner nets lost their names, so ``signoff sim ...
powerup --corner tt --samples 0`` on a patched copy failed on "no such vector" instead of failing
the row. The patch now moves MN2's gate in ``tools/draw_sensor.py`` as well, and the fault entry
rebuilds the drawing (``make gds``); reset_quiet then fails on the patched copy, as it did in the
clean-clone run at 760a431. The gap in signoff is listed as a 'tool:' row.

The sensor benches saw a third of the array's junctions
-------------------------------------------------------

The sensor, snm and powerup benches loaded the wells with one off nfet of 75 um2 of n+ and one
off pfet of 30 um2 of p+, both without perimeter. A scratch DC sweep at fs and 85 C (no
mismatch) of one gw_bitcell and one gw_replica_cell with forced storage nodes, scaled to the
array, drew 2.9 to 3.0 times their p-well current between 0.2 and 0.4 V and about 900 times
their n-well current 0.4 V below VDD, because the sidewall carries most of it. The benches now
load the wells with gw_array_load, one kit device per cell device and bias with nf the cell
count, which matches the transistor cells within 2.5 % over that range (sensor chapter, "Bench
loads and hold currents").

With these loads the p-well trip margin at fs_hot went from 142.9 to 154.3 mV to 160.8 to 172.1
mV over 30 samples (``signoff sim signoff/grey-well.toml sensor --corner fs_hot --samples 30 -j
2``, extracted sensor blocks), over its 160 mV limit. In sample 9, the worst both times, PWREF
fell from 238.1 to 224.0 mV and PWTAP at rest from 235.7 to 218.7 mV, while PWTAP when FLAG rose
stayed at 390.1 and 390.8 mV. The array's rest current, about 75 nA or half of I_R, leaves PWREF
through the legs, so MNR runs below I_R. MN2 trips where its current passes the hold, which does
not follow PWREF, and the whole shift adds to the margin. The sensor was not changed, and the
row stands in ``signoff/pending`` with the p-well at 85 C. The same sweep showed that
gw_cell_load, the slice's load cell, draws about a third more than the transistor cells, because
each of its narrow devices takes only its own 0.42 um of gate edge off a whole cell's perimeter
under the kit's permod 1. The hit bench has not been changed for that.

The bench's hold-over-rest ratios took the p-side hold as nine times MPR's current and the
n-side hold as the sum of the mirror inputs. The bench now switches OUTA and OUTB to a VDD/2
source after each rest run and reads the hold devices there; ``tools/sensor_bench.py`` adds them
up and takes the ratios. MPH holds 0.950 uA at fs_hot and 85 C without mismatch, 6.7 times MPR's
0.142 uA, and the least p-side ratio at ff_hot and 85 C is now 22.2 against the limit of 20.

The hit bench's trials reset the sensor 20 ns before the pulse. Probe runs of its deck at tt and
fs_hot (extracted sensor blocks, no pulse) showed the reset's edges moving HOLDP by about 3 mV
at 16 ns, but by 0.1 mV or less at the pulse, where OUTA was still up to 1.8 mV high and OUTB up
to 1.3 mV low. The trials now hold OUTB low by a switch through the operating point and leave
RST low, so every node is within 0.06 mV of its settled level at the pulse. The p-well flag
delay moved from 10.655 to 10.654 ns at tt and from 24.207 to 24.196 ns at fs_hot, so on the
drawn sensor the reset did not read it short by the 0.3 to 0.6 ns of the schematic probes.
Holding OUTA at VDD as well was tried first and left HOLDP 0.25 to 0.43 mV low for about 100 ns
after the release, because OUTA rests 2 to 4 mV below VDD.

The slice's slow-ramp trip margin, now printed by the hit bench, first took 196 s at fs_hot. The
read word line's source, idle at zero amplitude, still set breakpoints every 20 ns, and the
steps fell to a median of 64 ps (a probe at tt). The ramp run gives that source no period and
takes about 11 s. The idle trials and the search runs later lost the period too (CI cost, "Hit
bench: transients"), with the figures unchanged; the read trials keep it.

The p-well flag at fs_hot: two probes of the trigger's current
--------------------------------------------------------------

In the clean-clone CI run at b439841 the p-well flag takes 24.17 ns at fs_hot against 20 ns
(extracted sensor blocks). The hit bench there prints a tap share of 0.26 at the detection
threshold and a slice trip margin of 172.9 mV, so the array's n+ junctions take most of the hit
charge before MN2 trips, and the waveforms recorded for finding C4 (tap stalled below 0.434 V,
OUTA 11 ns from 1.5 to 1.0 V) put the rest of the time in OUTA's slew on the small excess of
MN2's current over the hold. Two changes that give OUTA more current were tried on scratch copies
of the schematics only (``signoff sim signoff/grey-well.toml hit --corner fs_hot --schematic``,
one run each, three at once):

.. list-table::
   :header-rows: 1

   * - schematic
     - held code
     - C_pw code 15 (pF)
     - trip margin on the slice (mV)
     - p-well ratio
     - p-well flag delay (ns)
     - p-well tap share
   * - as drawn
     - 11
     - 1.219
     - 173.0
     - 0.377
     - 17.66
     - 0.286
   * - I_R, the hold, MNR and MN2 doubled (same current densities)
     - 11
     - 1.275
     - 163.6
     - 0.361
     - 16.24
     - 0.294
   * - MN2 and MNR at 0.5 um instead of 1 um
     - 11
     - 1.195
     - 170.1
     - 0.346
     - 16.28
     - 0.298

Each gained about 1.4 ns on the schematic, whose flag is 6.5 ns faster than the drawn latch's at
this corner, so neither would bring the drawn sensor under 20 ns, and neither was drawn or
committed. These are attempts 2 and 3 on the row (attempt 1 was the one-finger hold pmos). Since
the tap share stays near 0.3, the flag waits on the well reaching a trip point that the array's
junctions clamp; what remains is to lower the trip point at 85 C (a hold-to-replica ratio that
falls with temperature, so that the trip margin stops growing with absolute temperature), to
reduce the junction area on the p-well, or to harden the cell so that the upset current drives
the tap further. Each is a redesign of the p-well at 85 C, which stays open.


The model and dip benches kept the old well loads
-------------------------------------------------

When the sensor, snm and power-up benches moved to gw_array_load (finding C11), the model
bench's slow-ramp deck still carried the zero-perimeter lumps, and the dip bench, written at the
same time, summed gw_cell_load's junctions onto two devices of its own. The model's trip current
and the dip's rest level were therefore taken on other well loads than the sensor bench's. Both
decks now instantiate gw_array_load. The model's error moved from 8.1 to 5.5 % at tt and from 0
to 5.8 % at ff_hot and stayed at the other corners, and the dip's blind window after 1.0 V moved
by 0.23 us at ss_cold and sf_cold (error model and sensor chapters).


The p-well at 85 C: OUTA's wiring, a wider trigger and the search's timing
-------------------------------------------------------------------------

What failed: in the clean-clone CI run at b439841 the p-well flag took 24.17 ns at fs_hot against
20 ns, and the slow-ramp trip margin reached 172.1 mV there against 160 mV (extracted sensor
blocks, finding C4).

What the waveforms showed. A probe transient of the hit bench's deck (``build/`` scratch script
around ``tools/hit_bench.py``, one p-well hit at the read upset threshold of 33.9 uA, code 12,
fs_hot, extracted blocks of the CI run) reproduced 24.17 ns. PWTAP passed 0.38 V at 8.2 ns and
0.41 V at 10.8 ns and then stalled below 0.434 V, where the array's n+ junctions take the hit
current. OUTA left 1.57 V at 10.8 ns but reached 1.2 V only at 22.2 ns: 11 ns of slew on the small
excess of MN2's current over the hold. The same deck on the schematic flagged at 17.54 ns with the
same tap waveform, and OUTA reached 1.2 V at 16.4 ns. With 13 fF from OUTA to ground and 4.2 fF
from OUTA to OUTB added to the schematic (the extracted wiring was 17.5 fF, 4.2 fF of it to OUTB)
the schematic flagged at 23.32 ns. The drawn OUTA track, 47 um long past the n-side holds, was
therefore about 6 ns of the miss, and MN2's small overdrive below the junction knee the rest.

Probes on the extracted blocks, one transient each (the hit bench's deck, upset thresholds of the
CI run, schematic edits applied to the extracted netlists where a size changed):

.. list-table::
   :header-rows: 1

   * - change
     - flag at fs_hot (ns)
     - flag at sf_cold (ns)
     - flag at ss_cold (ns)
     - slice trip margin at fs_hot (mV)
   * - as in the CI run
     - 24.17
     - 18.91
     - 18.03
     - 172.9
   * - MN2 and MNR twice as wide, latch between MN2's halves
     - 19.76
     - 20.29
     - 19.16
     - 153.2
   * - the same, OUTB's devices ahead of the trigger row (OUTA wiring 18.2 to 14.9 fF), both at
       the same leg resistance
     - 19.91 to 19.52
     - 20.43 to 20.07
     - not run
     - not run
   * - and the flag inverter's pmos 3 um, its nfet 0.5 um long
     - 18.46
     - 19.70
     - 18.80
     - 153.6
   * - MN2 as first drawn (16 um) with the new layout and flag inverter
     - 22.71
     - 18.49
     - 17.87
     - 172.7

MN2 at twice the width carries the hold about 28 mV lower at 85 C, so the tap reaches the trip
with more of the junction knee left and OUTA slews on more current; the extra 16 um2 of gate on the
well costs about 1.3 ns at -40 C, where the tap's rise sets the time. The trip margin falls too,
because the lower rest level draws less junction current from PWREF. Changes that did not help
and were not kept (same probes): a cascode on MN2's drain with its gate at VDD, at HOLDN or at two
diode drops (flag 20.3 to 23.4 ns at fs_hot, trip margin up 8 to 20 mV), MNA at 1.5 or 3 um, MPB at
4 um, the flag nfet 1 um long, the hold pmos at 1 or 0.5 um length, and MN2 and MNR at 0.5 um
(24.3 ns at fs_hot).

The wider MN2 exposed a bench fault: the hit bench's search reset the latch 40 ns after the
p-pulse and looked for FLAG low 8 ns later, while gw_trimctl waits four cycles, resets for four and
settles for eight (400 ns). At ff and 27 C the well was still at 0.40 V, above the lower trip, when
the bench released the reset, so the latch set again and the search found no code. The search step
now follows the control's counts (``search_step`` in ``tools/hit_bench.py``, used by the error
model's bench too), and a test reads the counts from the RTL.

The trim window (finding C10). The search holds the first code at which both wells flag, and the
search lines of the CI run show that the n-well, not the p-well, set it (the p-well flagged from
code 0 at four corners). The n-well's injector leg was made three chains of four units (4/3 of a
unit, 1.5 times the current), which moved the held codes from 11 to 15 down to 7 to 12. The
p-well legs were then re-cut so that its resistance at those codes stays where it was: a base of
21 units and legs of 4, 2, 1 and 0.5 units (21 to 28.5 units). A base of 17 with the old legs (32
units at code 15) left the well above the trip 40 ns after the search's p-pulse at ff (at code 13
too), before the search's timing was corrected.

The rest ratio at ff_hot. With the wider MN2 the sensor bench (30 samples, every corner) met the
trip margin (99.4 to 157.2 mV) but gave a p-side hold of 19.3 and 18.4 times MN2's rest current at
ff_hot, 85 and 105 C, against 20. At ff_hot MN2 rests at 64 nA against about 27 nA from its share
of I_R, because its drain sits at 1.98 V and MNR's at PWREF; at fs_hot (1.62 V) the same ratio is
about 1.4. A larger hold alone would move the fs_hot trip margin over 160 mV. MPQ now gives 2 I_R
into 96 MNR units, so that the array's junction current is a smaller share of the replica's at
fs_hot, and the hold pmos is 4.4 um wide: 99.5 to 153.5 mV, and 20.6 and 20.4 at ff_hot (sensor
bench, 150 samples, extracted blocks; the clean-clone CI run at b9973b2 gave the same figures). A cascode that holds MN2's drain off VDD would
remove the cause, but it slowed the flag (above).

With all of it the hit bench gave p-well flag delays of 18.47 ns at fs_hot, 19.56 ns at sf_cold,
18.95 ns at ss_cold and 7.91 ns at ff_hot (extracted blocks; the same in the clean-clone CI run at b9973b2), and the tap share at
the detection threshold at fs_hot rose from 0.26 to 0.37; the aim of 0.5 is not reached. The
quarter of margin under 20 ns at fs_hot, ss_cold and sf_cold is not reached either: the cold
corners wait on the tap's rise under a 12.3 and 16.9 uA read upset threshold, which only the cell
hardening would raise.


The drawing refused the half-unit p-well leg
--------------------------------------------

What failed: ``tools/draw_sensor.py`` stopped on its own check that two risers closer than
0.42 um belong to one net, when leg 0 was first drawn as two one-unit chains from PL0 to PWREF.
Cause: a one-unit chain puts its start and end pins at the two heads of the same bar, so PL0 and
PWREF rose at the same x. Fix: ``resistors()`` takes a parallel group, bars side by side joined at
both heads, with the first net at the first bar's foot and the second at the last bar's head.
LVS of gw_bbics then matched (sensor configuration, clean-clone CI run at b9973b2).


Revision C: the slice's load, the drawn cell and the hardening
--------------------------------------------------------------

The slice's load. gw_cell_load carried the junctions of the 225 load cells on 0.42 um devices,
while the kit's nfet_01v8 (permod 1) charges only the gate edge, w, at the large cjswgs and the
rest of pd and ps at cjsws. With one device of the cell's own width for each junction (the
landed tree otherwise, probe ``signoff sim signoff/grey-well.toml hit``, every corner, extracted
sensor blocks, schematic cells), C_pw at code 15 rose from 1.16 to 1.51 pF at tt and from 0.99 to
1.31 pF at sf_cold, and the p-well flag at the read upset threshold took 24.15 ns at sf_cold,
23.70 ns at ss_cold and 20.12 ns at fs_hot against the locked 20 ns. The waveforms of the
sf_cold case (12.3 uA, code 11, an idle hit as the row's) show PWTAP rising from its 0.311 V rest
at 8.2 mV/ns, which is 10.7 uA over 1.31 pF, OUTA leaving VDD at about 40 ns with PWTAP 85 mV up,
and FLAG at 54 ns. The well takes 13 ns to reach the trip and OUTA 11 ns to fall, and the hit
cell's '1' node sits at 1.433 V all the while. The well's slew at the upset threshold,
(I_up - I_det) / C_pw, was 5.8 uA/pF at sf_cold and 6.2 at ss_cold. The repair could not land
alone, so it went in with the hardened cell below.

The drawn cell. ``tools/draw_cell.py`` draws gw_bitcell and gw_replica_cell to the kit's
standard rules with the NMOS body on the cell's own VPW (in-cell p-tap shared with the mirrored
row, the 81/53 substrate-cut marker). Its first cut put the pull-down and the pass gate side by
side, so the shared storage node was 0.56 um2 of n+ at the first sizes and 1.44 um2 at the
hardened ones, and the cell was 2.83 x 5.64 um with 8.32 um2 of p-well. The hit bench on that
drawing gave C_pw of 2.58 pF (sf_cold) to 3.60 pF (fs_hot), and the search found no code at any
corner, because the injector's p-well pulse no longer set the latch at code 15. The cell is now
drawn with the pass gate and pull-down in line on one n row: 2.33 x 4.505 um, 4.93 um2 of p-well,
0.378 um2 of n+ on each storage node and 0.371 um2 of p+ (``make gds``, DRC clean in KLayout and
Magic, LVS matched, signoff/bitcell.toml). ``tools/well_loads.py`` writes gw_cell_load,
gw_array_load (with the array's p-well to deep n-well and deep n-well to substrate junctions,
which the sensor, snm, power-up, dip and model benches carried as lumped numbers of 800 and 1800
um2) and gw_well_strip from the drawing's dimensions. The estimated bit-line and word-line loads
of gw_array went, because every bench now simulates the cells' extraction.

The sizing. ``python3 tools/cell_sweep.py`` prints, for each sizing of a grid and at every
corner, the static read and idle upset currents of both wells, the cell's share of C_pw (AC at
VPW), the write trip and the read SNM, from DC sweeps of the schematic cell. It matched the hit
bench's read upset threshold at the first sizes within 4 % (32.8 against 35.1 uA at tt, 11.8
against 12.3 at sf_cold, 16.0 against 16.5 at ss_cold). The pull-up sets the upset current and
sits in the n-well, so it adds nothing to C_pw; the pass gate must follow it for the write, and
the pull-down for the read. Estimating C_pw as the landed slice's plus 256 times the cell's share
and 0.15 pF more for the drawn p-well, the sizings with a nominal write trip of at least 0.33 V at
fs_hot ranked (1.4, 0.84, 1.26) um for pull-up, pass gate and pull-down first with 16 uA/pF or
more at the cold corners. The write trip of that cell, drawn and extracted, is 0.321 V at worst
over 150 samples (fs_hot), and its read SNM 264.7 mV at worst over 30 samples at sf_cold.

The injector. With the larger C_pw the well's time constant through the legs (about 140 ns)
exceeds the 50 ns pulse, so the trim moves the detection threshold little and the reference must
carry the charge C_pw V_trip itself. The p-well leg went from 12 units to 8 (about 9.3 uA at tt)
and the n-well leg from 4/3 of a unit to one unit (about 80 uA), since the n-well's detection
threshold at code 8 rose from 70 to 80 uA. With 10 units the search found no code at ss_cold.

.. list-table:: hardening attempts, hit bench at every corner (extracted sensor blocks, and the drawn cells extracted from attempt 1)
   :header-rows: 1

   * - attempt
     - change
     - C_pw code 15, pF
     - read upset, uA
     - p-well flag, ns
     - slew, uA/pF
   * - 0
     - repaired load, first cell
     - 1.31 (sf_cold) to 1.72 (fs_hot)
     - 12.3 (sf_cold)
     - 24.15 (sf_cold), 23.70 (ss_cold), 20.12 (fs_hot)
     - 5.8 (sf_cold)
   * - 1
     - hardened cell, first drawing, 12-unit reference
     - 2.58 (sf_cold) to 3.60 (fs_hot)
     - 42.5 (sf_cold)
     - no code found
     - not measured
   * - 2
     - shared taps (7.12 um2 of p-well), 8-unit reference
     - not measured
     - not measured
     - no code at ss_cold and fs_hot; stopped for attempt 3
     - not measured
   * - 3
     - storage nodes in line (4.93 um2), 10-unit reference
     - 1.88 (sf_cold) to 2.47 (fs_hot)
     - 43.2 (sf_cold)
     - 11.78 (fs_hot), 11.26 (sf_cold); no code at ss_cold
     - 19.7 (sf_cold)
   * - 4
     - 8-unit reference
     - 1.88 (sf_cold) to 2.48 (ss_cold, fs_hot)
     - 43.2 (sf_cold), 50.1 (ss_cold)
     - 12.66 (ss_cold), 11.81 (fs_hot), 11.25 (sf_cold); held codes 3 to 10
     - 17.1 (ss_cold)

.. list-table:: C_pw at code 15 and the p-well tap share at the detection threshold, before (attempt 0) and after (attempt 4), hit bench probes
   :header-rows: 1

   * - corner
     - C_pw before, pF
     - C_pw after, pF
     - tap share before
     - tap share after
   * - tt
     - 1.51
     - 2.19
     - 0.60
     - 0.49
   * - ss_cold
     - 1.71
     - 2.48
     - 0.54
     - 0.42
   * - ff_hot
     - 1.34
     - 1.89
     - 0.57
     - 0.52
   * - sf_cold
     - 1.31
     - 1.88
     - 0.67
     - 0.55
   * - fs_hot
     - 1.72
     - 2.48
     - 0.38
     - 0.36

C_pw rose by 41 to 45 % at every corner: the drawn p-well is 1.9 times the estimate and the hardened
cell's n+ devices are wider, while the storage-node diffusions came down to 0.378 um2. The tap
share fell with it, because the array's n+ junctions and the larger well take more of the hit
charge before MN2 trips; the slew, not C_pw, bounds the flag.

In attempt 4 at ss_cold (50.1 uA, code 10) PWTAP rises from 0.360 V at about 17 mV/ns, OUTA
leaves VDD near 37 ns and FLAG follows at 42.7 ns, so the well and OUTA take about 6 ns each.

The p-well bounce. With the hardened cell the inverse pattern run at ff_hot (``signoff sim
signoff/grey-well.toml pattern_inverse --corner ff_hot``) read every bit right but gave a p-well
bounce of 103.9 mV against 100 mV. The four span centres and the replica span of the strip under
rows 0 and 1 fell by 103.9 mV at 61.3 ns, the tap by 40 mV, and the next strip by 95.4 mV at 221
ns, each as its row was accessed. The ten-cycle deck at ff_hot with those nodes written out showed
a spike of 29 to 36 mV up on the word line's rise and of 102 mV down on its fall, under a
nanosecond wide, on top of a 30 mV fall of the whole well while the written bit line was low. The
wider pass gates couple twice the first cell's gate charge into the p-well on each word-line edge.
The word-line drivers were first made inv_2, which took the spike to 73 mV in the same deck,
but then the read at ss_cold failed (access bench: 54 mV of bit-line swing, the outputs of the
third cycle never settled), because the replica word line, still driven at full speed, closed
the slower word lines before the cells had pulled their bit lines. The drivers now pull up as an
inv_4 and down as an inv_2 (gw_wl_driver in gw_rowdec), since only the fall needs no speed: the
spike went to 90 mV in the ten-cycle deck, and the read access at ss_cold stayed at 3.07 ns.
The next lever is the drawing's word-line rail, which sits next to the VPW rail (0.51 fF a cell
of the extraction, more charge than the pass gates' depletion capacitance below threshold).

The write at fs_hot. The checkerboard half at fs_hot then read 128 bits wrong, every '1' word.
The waveforms of the write of address 1 (cell 0,1) showed BLB1 at 0.62 V when the word line
crossed VDD/2 and at 0.31 V at its peak, 1.58 V, 0.25 ns later; the word line was back below VDD/2
0.5 ns after it rose, Q reached 0.23 V and fell back, and BLB1 reached 0.16 V only after the word
line had closed. The reads themselves were right (the cell's '0' pulled BL1 and DL0 down). The
four replica cells on RWL, each as strong as the hardened cell, pulled RBL down twice as fast as
with the first cell and closed the word line too early for the write driver, while the write
trip of the cell alone was 0.38 V nominal at fs_hot. With two replica cells the access bench's
second write at fs_hot still failed: the word line of row 15 was above VDD/2 for 0.45 ns, BLB15
held at 0.30 V against the cell's pull-up through its pass gate, and Q rose to 0.48 V before the
word line closed. The replica column now has one cell on RWL: the access bench wrote and read
right at fs_hot (2.28 ns), and the read access at ss_cold went from 3.06 to 3.21 ns. Probe runs of
the checkerboard half at ff_hot and fs_hot and of the inverse half at ff_hot, fs_hot and ss_cold
then read every bit right with no false flag, and the largest p-well bounce was 94.3 mV (inverse
half, ff_hot).

The trim bench. The trim search on the hardened cell stopped at once with a standing FLAG at
entry (code 15, fail): the latch's operating point settled in alarm, which the power-up bench
never leaves it in. The bench now holds OUTB low through the operating point, as the hit bench
does, and the search holds code 6 at tt.

The hit bench's cost. The trials took about 12 s each with 225 load cells of six devices, against
about 8.7 s before the cells were drawn, and the short hits add two bisections. The load cells of
each strap span are now one instance with nf the count (the span shares one well node and the
bench holds every bit line at VDD). At sf_cold (one run) the trials took 6.8 s, C_pw moved from
1.880 to 1.884 pF, the flag from 11.25 to 11.29 ns and every other figure by less than its
resolution. The short hits then took twelve of those trials a corner, about 6.8 core-minutes over
the five corners against their ceiling of 5, so they are resolved to 15 % between the 50 ns
threshold, which a shorter pulse of the same current cannot reach and is not tried, and 2.5 times
it: four trials a well.

The hold ratio at 105 C. In the clean-clone CI run at 5d1ceb5 (extracted sensor blocks and
cells) every row of use case 1 and every hardening and short-hit row was met, but the sensor
bench's p-side hold over MN2's rest current at ff_hot and 105 C came to 19.68 at worst against 20
(sample 23; 20.4 before the cell was drawn). The drawn array's n+ and p-well junctions leak more
hot and MN2 rests higher. The row stands in ``signoff/pending`` after this one run; the sensor
was not changed.

The p-well bounce with the cells' substrate wiring on the wells
----------------------------------------------------------------

Magic's extraction of gw_bitcell puts 0.81 fF of its nets' wiring on the cell's own substrate
node, which sign-off ties to ground, while in the array that substrate is the cell's p-well and
n-well. The cells are now simulated from ``tools/cell_substrate.py``'s netlist (``make gds``),
that wiring on VPW and VNW by where each net runs (word line and VSS on the p-well, VDD on the
n-well, bit lines by the p-well's share of the height, storage nodes by area). With the circuit
unchanged, the inverse pattern run at ff_hot (``signoff sim signoff/grey-well.toml
pattern_inverse --corner ff_hot``, extracted cells and sensor blocks) gave a p-well bounce of
110.5 mV against 100 mV, every bit read right; a sixteen-cycle deck (the inverse written over the
checkerboard at addresses 0 to 7 and read back; ``signoff sim`` of a scratch deck with the same
netlists) gave the same 110.5 mV. Its waveforms: the
written bit line BLB0 fell from 1.98 V to 0.35 V within 0.25 ns of the word line opening, and the
whole well, tap included, fell by 48 mV with it; word line 0 then fell from 1.9 V to 0.25 V in
0.16 ns, and the four span centres of the strip under rows 0 and 1 fell a further 62 mV below the
tap, 110.5 mV below their start, at 41.36 ns, recovering within about 0.15 ns.

Attempt 1: the word-line driver's pull-down, two 0.65 um fingers, made one 0.65 um finger. In the
same deck at ff_hot the span centres fell 88.1 mV; at fs_hot the write of a '0' to address 3
failed (Q held '1'). Attempt 2: one 0.42 um pull-down, a fall of about 0.45 ns. The span centres
fell 76.8 mV and the replica span, whose fast replica word line was unchanged, 85.7 mV; the full
inverse run at ff_hot gave 87.6 mV and read every bit right, and the access bench at ss_cold
3.21 ns. The inverse run at fs_hot read address 3 wrong in all four bits. In the deck at fs_hot
the write driver held BL3 near 0.35 V against the written column's loads, which the slow nor3_2
on WCOL had not yet turned off; Q fell to 0.95 V and QB rose to 0.41 V by the word line's peak,
while BLB3, its load also partly off, was pulled to 0.5 V by the cell's '0' side. With the fast
fall the word line cut BLB3 off before QB fell back and the cell finished flipping; with the slow
fall the pass gate on QB stayed on for another 0.3 ns, and Q went back to 1.6 V. Each change
alone (slow fall on Magic's extraction, or the substrate wiring with the fast fall) wrote
address 3 right. Attempt 3: attempt 2 with WCOL from a nor3_4, which turns the loads off about
0.1 ns sooner: BL3 reached 0.13 V at 102.1 ns, Q crossed QB at 102.0 ns with the word line at its
peak, and the deck read every bit 0 right at all five corners.
Full runs of attempt 3 (``signoff sim signoff/grey-well.toml BENCH --corner C``, extracted cells
with their substrate wiring on the wells and extracted sensor blocks, the rest schematic) read
every bit right with no false flag: the inverse half gave a p-well bounce of 87.3 mV at ff_hot
(the replica span, on the replica word line's fall; the tap 48 mV), 67.5 mV at fs_hot, 76.4 mV at
sf_cold and 70.7 mV at ss_cold, and the checkerboard half 68.3 mV at fs_hot and 72.9 mV at
sf_cold; the n-well moved 35.4 mV at most (ff_hot). The access bench gave 3.21 ns at ss_cold,
2.76 ns at sf_cold and 2.28 ns at fs_hot, and the hit bench at ss_cold a flag delay of 12.69 ns
and a slew of 16.9 uA/pF. The write at fs_hot is the tightest case: in the sixteen-cycle deck the
cell of address 3 flips only as its word line starts to fall. The sensor bench's cells are not
touched by these changes, so the hold ratio at 105 C stands as it was.
In the clean-clone CI run at 736cf6c the bounces were 87.3 mV (p-well, inverse half, ff_hot) and
35.4 mV (n-well, the same run), and the mean supply current at tt rose from 151.5 to 175.5 uA
(178.1 uA in the inverse half), within the 300 uA of the specification. The rise was not split by
cause; the slower word-line fall keeps each open cell drawing its read current through its
bit-line load for longer.
The well-strip model carries each span's current through the p-well sheet to its strap, while
the drawn cell also ties its p-tap to a VPW rail on second metal; that rail is not in the model,
so the span-centre excursions are the model's and were not checked against a drawn array.
