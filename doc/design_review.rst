Design review
=============

The plan was reviewed once before any design work, by reading the requirements and the plan
and working concrete cases through them by hand. Findings R1 to R10 come from that round and
findings S1 and S2 from a second reading of the plan. Findings B1 to B6 came from the
measured first cut and a reading of the revised plan (revision B). Each row names the case that fails, its
severity, the fix that was taken, and the test or run that now covers it. A run named here is
one of the benches of ``signoff/grey-well.toml``; where none covers the case yet, the row says
so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At trip the whole p-well sits at the trigger voltage, and the array's n+ junctions at VSS
       then carry more than the detection current at 85 C, so the hit current bypasses MN1.
     - high
     - Trigger budget 0.33 V (p-well) and 0.45 V drop (n-well) at 85 C with low-Vt MN2/MP2
       against a weak long-L latch. The pulse benches load the array with kit junction diodes
       of the cells' areas (gw_cell_load).
     - hit bench prints ``tap_share_pwell`` and ``tap_share_nwell`` at every corner; ratio rows
       at ff_hot and fs_hot.
   * - R2
     - The flag delay has a floor C_pw V_trig / I_up,p, about 20 ns at ss_cold with the first
       trigger voltage.
     - high
     - Floor budget 12 ns at ss_cold and sf_cold through the lower trigger voltage and a
       compact cell with minimum diffusion.
     - ``flag_delay_pwell`` and ``flag_delay_nwell`` rows at every corner.
   * - R3
     - A search at every corner trims away the drift that a part trimmed once on the tester
       keeps, so a drifting ratio of 0.48 to 0.68 would print as a pass.
     - high
     - The hit bench searches at the corner's process with 27 C and 1.8 V, then holds that
       code at the corner's temperature and supply.
     - hit bench at all five corners.
   * - R4
     - A 50 ns pulse is not steady state. The threshold is (V_trig/R)/(1 - exp(-50 ns/RC)) and
       never below C_pw V_trig / 50 ns, so a trim window sized for steady state misses the
       reference at ss_cold.
     - high
     - Size the bank with the 50 ns form. A search with no flagging code prints ``code = nan``
       and leaves every ratio without a value, which fails its row.
     - hit bench prints the held code and the code 8 thresholds (``detect_pwell_code8_ua``,
       ``detect_nwell_code8_ua``).
   * - R5
     - Full bit-line swing couples 90 to 150 mV into the p-well at ff_hot.
     - high
     - A replica column (four replica cells on RWL, one since the cell was hardened) closes the word line and fires SAE at 0.2
       to 0.3 V of swing. Bounce budget 50 mV.
     - pattern and pattern_inverse ``pwell_bounce_mv`` at every corner, code 15, over the tap
       and every strap-span centre. The case holds: the swing stayed at about 1.3 V, and in the
       clean-clone signoff run at commit 1189831 the inverse half moved the p-well by 100.6 mV
       at ff_hot. Revision B (finding B3) holds the bit lines with PMOS loads; the runs are in
       the design notes ("Every access swung the bit lines of the open row").
   * - R6
     - Equal injector legs cannot serve both wells, since I_up,n / I_up,p is 3 to 10.
     - medium
     - Each well has its own R_inj in the ratio of the upset thresholds, both from one unit
       res_high_po.
     - hit bench ``ref_over_upset_pwell`` and ``ref_over_upset_nwell`` rows at every corner.
   * - R7
     - The latch can power up in alarm while the legs are off and the wells lag VDD.
     - high
     - gw_porhold holds the latch reset until VDD passes about 1.2 V and the wells settle.
     - powerup bench, 30 samples at every corner, ramps of 1 us and 1 ms.
   * - R8
     - Test mode reading ALARM would latch code 0 when ALARM_IN is high or a latch stood set
       before TEST.
     - medium
     - gw_bbics gives FLAG apart from ALARM, and gw_trimctl resets and checks FLAG low before
       each pulse, setting FAIL otherwise.
     - logic bench (row ``logic_bench``): searches with ALARM_IN high, a latch set before
       TEST, FLAG high at entry and FLAG high before a pulse (``doc/trimctl.rst``).
   * - R9
     - A failed measure keeps its old value inside a .control loop, so a quiet trial after a
       flagging one reads as flagged and a bisection walks to its lower bound.
     - medium
     - The hit bench reads FLAG from saved vectors as its maximum over a fixed window in
       Python, with a fresh run each trial, and checks each bisection's bounds.
     - ``tests/test_hitlib.py`` (bisection bounds, a quiet trial after a flagging one); the
       bound checks in the hit bench.
   * - R10
     - The pattern run was estimated at 35 to 60 minutes a corner against a 30 minute CI.
     - medium
     - Ten typical cycles are timed first and the bench split if a corner needs over 20
       minutes.
     - The ten-cycle timings and the core-minutes of every bench run of the last CI are in
       ``doc/ci_cost.rst`` (written by ``tools/ci_cost.py``). The sum is still over the 240
       core-minutes of 30 minutes on 8 cores (pending ``ci/budget``).
   * - S1
     - The locked corners pair ss with high resistors and ff with low ones, so the trimmed
       ratio (set by I_ref, which goes as 1/R_inj) is never run with low resistors on slow
       transistors; a design just within budget at ss with high R misses 0.5 with low R.
     - high
     - To be run: the hit bench at ss_cold and at fs_hot with low resistors, each kept as a
       project row with the 0.5 limit. Two more corners would also run every pattern bench,
       which does not fit the CI time yet.
     - Run once outside CI (crossings chapter): the hit bench at ss, 1.62 V, -40 C with low
       resistors gave ratio_pwell 0.258 and a flag delay of 15.7 ns (schematic, gw_bbics before
       its faster flag path). No project row yet, and fs with low resistors was not run: listed
       in ``signoff/pending`` (``rows/ratio_low_resistors``).
   * - S2
     - The upset threshold of an idle cell is higher than that of a cell being read, because
       the pass gate pulls the '0' node up; the ratio and flag delay were taken at too high a
       current.
     - high
     - The hit bench also finds each upset threshold while word line 8 toggles at 50 MHz with
       the bit lines held high, and uses the lower of the idle and read values for the ratio
       and the flag delay.
     - hit bench prints ``upset_pwell_idle_ua``, ``upset_pwell_read_ua`` and the n-well pair
       at every corner. The case held: in the signoff run of ``.ci/run`` the p-well read upset
       threshold is 35 uA against 63 uA idle at tt (schematic), and it sets ratio_pwell.
   * - B1
     - First cut at tt: C_pw 1.15 to 1.81 pF at PWTAP; the tap at 0.35 V before OUTA moves and
       0.45 V when FLAG rises; ratio_pwell 1.23 and no flag at the read upset threshold at
       sf_cold, and no held code at ss_cold.
     - high
     - Revision B: the p-well legs return to PWREF from a replica of MN2 (gw_wellbias), the
       latch is held by mirrored currents with small lvt feedback, the legs are poly.
     - hit bench at every corner with C_pw at codes 0 and 15, and the sensor bench's trip
       margins. In the clean-clone run at 760a431, with the sensor blocks extracted from their
       drawing, worst ratio_pwell 0.431 at fs_hot (met) and flag delay 24.2 ns at fs_hot, over
       the 20 ns limit (listed); the schematic of the same sizes gave 16.5 ns. The cell was
       not hardened (listed).
   * - B2
     - A pfet_01v8_lvt replica pre-biasing the n-well would move its rest level by over 0.5 V
       across the corners.
     - high
     - The n-well stays on VDD. Its hold current comes from HOLDR, a replica of one MP2 unit at
       a fixed drop below VDD, plus a floor from the master current, because a fixed hold gave
       a rest-to-hold ratio of 3.8 at fs_hot and 105 C.
     - sensor bench rows ``sensor_rest_n_85c`` and ``sensor_rest_n_105c`` over 30 samples at
       every corner (worst 23.4, fs_hot, 105 C); pattern false_flags at every corner.
   * - B3
     - Writes swing four bit lines fully while the half-selected lines of the open row
       discharge; reads swing them 1.1 to 1.6 V.
     - high
     - The bounce figures take every well node; the bit-line swing itself is held by the
       column and control changes described in the memory chapter.
     - pattern and pattern_inverse bounce at every corner, taps and span centres.
   * - B4
     - The hit current returns through PWREF, whose impedance adds to R_leg.
     - medium
     - A 45 um square mim capacitor on PWREF; Z_ref enters the forms and the printed figures.
     - hit bench prints ``r_leg_kohm`` and ``z_ref_kohm`` at the held code: Z_ref 9.6 to
       11.3 kohm against 0.25 R_leg(15) of about 17 kohm (schematic, all corners). The error
       model takes R_leg(code) + Z_ref in every form; row ``model_agreement`` at every corner,
       worst 13.2 % at ss_cold in the clean-clone CI run at b439841 (extracted sensor blocks).
   * - B5
     - C_pw at ss_cold 1.22 to 1.46 pF puts the flag-delay floor at 15 to 18 ns.
     - medium
     - MN1 legs moved to poly and MN2 to 16 um / 1 um; C_pw at code 15 is 1.20 pF at ss_cold.
     - hit bench ``c_pw_code15_pf`` at ss_cold (1.23 pF extracted, over the 1.14 pF budget)
       and ``flag_delay_pwell_ns`` there (17.8 ns extracted, met; clean-clone run at 760a431).
   * - B6
     - The CI cost of the pattern and powerup benches.
     - medium
     - Core-minutes per bench in the CI cost chapter; explicit steps on the slow ramps.
     - the CI cost table of each clean-clone run; ``ci/budget`` stays listed while over.

Review of the drawn sensor
--------------------------

Findings C1 to C12 come from a reading and a run of the tree with the sensor blocks drawn and
extracted: a clean-clone run of ``.ci/run``, ``make`` on a fresh clone, rest and hit runs of the
hit bench's deck, the hit bench at the low-resistor crossings, and the rusage and peak memory of
a pattern run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - ``make`` on a fresh clone built the tables and the RTL but not the GDS that the layout
       keys name, so every bench stopped and every row printed "not measured".
     - high
     - ``typical`` builds the GDS, runs every bench of the main configuration at tt, prints
       the table, and fails with the rows' names when a row is not measured.
     - ``tests/test_make.py`` checks that ``make -n -B typical`` and ``make -n -B test`` build
       every file under build/ that a configuration or a deck names; ``make`` on a fresh clone
       (see the README for its run).
   * - C2
     - A whole-macro run outside signoff peaked at 2.87 GB, and eight at once beside other jobs
       lost four pattern runs to the memory killer.
     - high
     - ``tools/jobs.py`` sets signoff's ``-j`` to the cores or to what the free memory holds at
       3 GB a run (1.5 GB kept back), whichever is less, for ``make`` and ``make test``. Under
       signoff's own start-up file a pattern run peaks at 2.17 GB and spends 8 s before its
       first time point; the 2.87 GB and 200 s were ngspice without that file.
     - ``tests/test_jobs.py``; the peak memory of every bench in the CI cost chapter, from
       each run's own rusage.
   * - C3
     - 321 core-minutes: a two-core machine would take over 160 minutes against CI's
       120-minute limit.
     - high
     - The pattern decks bypass idle devices (13 % less time, bounces within 0.45 mV), and the
       hit bench bisects its codes and brackets two bisections from earlier thresholds (76
       transients a corner against 90 to 92). The budget is not met (listed as ``ci/budget``).
     - the CI cost chapter's table of the last clean-clone run.
   * - C4
     - At fs_hot the array's forward-biased n+ junctions clamp PWTAP at 0.43 V, 50 mV above MN2's
       trip point: the p-well flag takes 24.2 ns and 0.26 of the hit charge reaches the tap. At
       rest they draw 80 to 105 nA through the legs at 85 and 105 C, over half of I_R.
     - high
     - MN2 twice as wide (32 um) and MNR at 96 units on 2 I_R, so the trigger trips about 28 mV
       lower and the junctions take a smaller share of the replica's current; the latch between
       MN2's halves, so OUTA's wiring is shorter (17.5 to 15.0 fF); a flag inverter that switches
       after a smaller fall of OUTA; a hold pmos of 4.4 um for the rest ratio at ff_hot. The hit
       bench's search now follows gw_trimctl's counts, without which the wider MN2 found no code
       at ff (design notes, "The p-well at 85 C"). The tap share at fs_hot is 0.37, under the aim
       of 0.5.
     - hit bench at every corner (``flag_delay_pwell``, ``tap_share_pwell``,
       ``pwell_trip_slice_mv``) and the sensor bench on the array's junctions
       (``sensor_pwell_trip``, ``sensor_rest_p_85c``, ``sensor_rest_p_105c``), 30 samples a
       corner; ``tests/test_hit_bench.py`` holds the search step to the RTL's counts.
   * - C5
     - With low resistors and capacitors at fs, 1.62 V, 85 C the trimmed p-well ratio is 0.474.
     - medium
     - ``make crossings`` runs the hit bench at six crossings from ``tools/crossings.toml``,
       outside CI, and the crossings chapter records every figure, misses too.
     - ``make crossings`` at 84002a6: ratio_pwell 0.469 and a p-well flag delay of 23.97 ns at fs
       with low passives; after the p-well redesign (sources of 59563f0) 0.324 and 18.05 ns, and
       every row met at the six crossings. The crossings are not CI rows (``rows/ratio_low_resistors``).
   * - C6
     - The sensor bench took the p-side hold as nine times MPR's current and the n-side hold as a
       sum of mirror inputs, figures not taken from the simulation.
     - medium
     - Both hold currents are measured with the sense nodes held at mid-rail after each rest run,
       and ``tools/sensor_bench.py`` forms the ratios.
     - sensor bench rows ``sensor_rest_*`` over 30 samples at every corner;
       ``tests/test_sensor_bench.py``. The measured p-side hold is 0.950 uA at fs_hot and 85 C,
       about 6.7 times MPR's current.
   * - C7
     - The hit pulse started 20 ns after the reset, before HOLDP had settled.
     - low
     - Hit trials start with OUTB held low by a switch through the operating point and no reset
       before the pulse. On the drawn sensor HOLDP was only about 0.1 mV off, and the p-well flag
       delay at fs_hot moved from 24.207 to 24.196 ns.
     - hit bench at every corner.
   * - C8
     - A supply dip to 1.0 V was claimed as supported but not benched; gw_porhold clears a
       standing alarm and blinds the sensor for some microseconds.
     - medium
     - The dip bench (VDD to 1.0 V and to 1.2 V for 1 us, a hit before and hits after) prints the
       alarm after the dip and the blind window; the datasheet states both.
     - dip bench at every corner, rows ``dip_latch_set_1v0``, ``dip_latch_set_1v2``,
       ``dip_detects_after_1v0`` and ``dip_detects_after_1v2``.
   * - C9
     - ``gw_trimctl`` loaded code 8 at every reset and had no input for a stored code, so a part
       in service ran at code 8 instead of its trimmed code.
     - high
     - Inputs CODE_IN and CODE_VALID (fuses or OTP): TRIM and CODE follow the stored code from
       the reset on, and 8 only when no code is stored.
     - logic bench (row ``logic_bench``): reset with CODE_VALID low and high at codes 11, 0 and
       15, and reset after a search with and without a stored code.
   * - C10
     - On the extracted sensor the search lands on code 15 at ss_cold and sf_cold, so slow dies
       with mismatch may find no code.
     - medium
     - The n-well's reference sets the held code, so its injector leg carries 1.5 times the
       current (three chains of four units): the search holds 7 to 12 over the corners. The
       p-well legs were re-cut (a base of 21 units and legs of 4, 2, 1 and 0.5 units) so that
       the p-well keeps its resistance at the held codes and code 15 stays near 27 units. The
       error model prints the share of dies whose p-well reference finds no code
       (``no_code_share_pwell``); the n-well's share is not modelled.
     - hit and model benches at every corner (held code), trim bench at tt.
   * - C11
     - The sensor, snm and power-up benches loaded the wells with lumped junctions of zero
       perimeter, a third of the array's p-well current at fs and 85 C.
     - medium
     - ``netlist/gw_array_load.sp``: one kit device per cell device and bias with the array's
       areas and perimeters, within 2.5 % of the transistor cells' current in a DC sweep at fs
       and 85 C.
     - sensor, snm and powerup benches over 30 samples at every corner. With these loads the
       p-well trip margin at fs_hot is 160.8 to 172.1 mV against 160 mV (listed).
   * - C12
     - TEST dropped mid-search left the latch set in service, and the search ran two more cycles
       and could fire the injector; TEST raised cleared a standing alarm and set code 0 at once.
     - medium
     - The injector enables are gated by the first synchroniser stage of TEST, and leaving test
       passes through a clear step (TRIM at the held code, sensor reset for four cycles). A FLAG
       high when a search starts is latched as FLAG_AT_ENTRY with FAIL and code 15, and no pulse
       is fired.
     - logic bench: TEST dropped in clear, in every cycle of settle, pulse and wait at code 1,
       in finish and in hold; a latch set before TEST and a FLAG stuck high at entry. The trim
       run on transistors at tt still holds its code (row ``trim_search``).

Revision C
----------

Findings D1 to D8 come from a reading of the revision C plan against the clean-clone run at
b2b9226 and from probe runs of the hit bench with only the pulse width changed. The figures in
the test-or-run column come from probe runs of ``signoff sim signoff/grey-well.toml hit`` at every
corner on the tree that closes the finding (extracted sensor blocks and drawn cells), until the
clean-clone CI run restates them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - gw_well_strip took 2.6 um2 of p-well a cell and junctions without shared diffusion, neither
       from a drawing.
     - high
     - The cell is drawn (``tools/draw_cell.py``, 2.33 x 4.505 um, 4.93 um2 of p-well) and
       ``tools/well_loads.py`` writes gw_well_strip, gw_cell_load and gw_array_load from its
       dimensions. The array's estimated bit-line and word-line loads went.
     - Every bench simulates the cells' extraction (layout keys in ``signoff/grey-well.toml``);
       C_pw and the tap share are printed by the hit bench at every corner (design notes,
       "Revision C: the slice's load, the drawn cell and the hardening"); pytest checks the
       generated loads against the drawing.
   * - D2
     - gw_cell_load's 0.42 um devices left out most of the gate-edge junction: on a faithful
       load the p-well flag took 24.15 ns at sf_cold against the locked 20 ns.
     - high
     - Each junction on a device of the cell's own width and the drawn share of its diffusion;
       the row was recovered by the hardened cell before the repair landed.
     - hit bench at every corner: flag 12.66 ns at worst (ss_cold).
   * - D3
     - A 20 ns hit at the upset threshold could upset the cell with no alarm (ratio 0.71 at
       sf_cold).
     - high
     - The read upset current rose faster than C_pw (D4).
     - rows ``short_hit_pwell`` and ``short_hit_nwell`` (hit bench, every corner): 0.361 and
       0.304 at worst (ss_cold).
   * - D4
     - Widening the whole cell raises C_pw with I_up.
     - high
     - The pull-up (in the n-well) was widened most, chosen from ``tools/cell_sweep.py`` (I_up,
       the cell's C_pw, write trip and read SNM together); the storage-node diffusions were drawn
       in line to 0.378 um2.
     - row ``pwell_slew`` (at least 10 uA/pF, every corner): 17.1 at worst (ss_cold).
   * - D5
     - A wider pull-up weakens the write, and no bench put mismatch on it.
     - medium
     - Pass gate 0.84 um against the 1.4 um pull-up.
     - row ``write_trip`` of ``signoff/bitcell.toml``, 30 samples at every corner: 0.321 V at
       worst (fs_hot).
   * - D6
     - No bench puts mismatch on the read path.
     - medium
     - Not built yet (the read-path issue).
     - none yet; listed in ``signoff/pending``.
   * - D7
     - The field check fails hot, during the power-up hold, and masks or clears a real alarm.
     - high
     - Not built yet (the field self-test issue).
     - none yet; listed in ``signoff/pending``.
   * - D8
     - Revision C adds benches to a CI already over its budget.
     - high
     - The slice's load cells of a strap span are one instance (about twice as fast a hit
       trial), the short hits are resolved to 15 % inside a narrow bracket, and the write trip is
       one DC sweep a side per sample.
     - ``doc/ci_cost.rst``, from the clean-clone CI run.

Found in service runs
---------------------

The figures come from ``signoff sim signoff/grey-well.toml pattern_inverse --corner ff_hot`` with
extracted cells and sensor blocks, the rest schematic (design notes).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - Cells' substrate wiring, grounded in extraction, couples word lines into the p-well: 110.5 mV
       at ff_hot.
     - medium
     - Wiring placed on the wells; slower word-line fall; faster WCOL.
     - pattern and pattern_inverse bounce, every corner.
   * - E2
     - Documents claimed write-through, four settle time constants, and laid-out periphery figures.
     - low
     - Documents corrected.
     - none; documents only.
