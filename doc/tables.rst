Sizing tables
=============

The sizing tables are built from ngspice sweeps of the four 1.8 V devices of the SKY130 PDK
(``sky130_fd_pr__nfet_01v8``, ``nfet_01v8_lvt``, ``pfet_01v8`` and ``pfet_01v8_lvt``) with the
combined models. ``make tables`` runs ``tools/tables.py --out build/tables``, which writes one
deck for each process corner (tt, ss and ff), runs at most two ngspice processes at once with one
thread each, and reduces the results with numpy. The tables are build output and are not
committed. A full run takes about 20 s.

Every device is swept at W = 1 um and at the lengths 0.15, 0.35, 0.5, 1, 2 and 4 um. The
``pfet_01v8_lvt`` starts at 0.35 um, its minimum length. Each device has its own source and
drain junctions (ad = 0.29 W) and its bulk tied to its source. PMOS figures are given as
magnitudes, so VGS and VDS are source to gate and source to drain, and currents are positive.

Method
------

The main sweep runs VGS from 0 to 1.8 V in 10 mV steps at VDS = 0.85, 0.9 and 0.95 V and 27 C.
gm/ID is the slope of ln(ID) against VGS at VDS = 0.9 V, and gds is the central difference of ID
over the two outer VDS values. The threshold is extrapolated from the steepest point of
sqrt(ID) at VDS = 0.9 V, so it includes DIBL at half supply. fT is gm / (2 pi Cgg), with Cgg
taken from the BSIM4 operating point of the same sweep.

Deep in cutoff the drain current of the long PMOS devices is set by junction and gate-induced
leakage, so gm/ID there can read low or negative. Use gm/ID only where it rises towards its
subthreshold peak (about 25 to 30 per volt).

The triode figure is the drain-source resistance at VGS = 1.8 V and VDS = 50 mV, multiplied by
W/L, so the resistance of a leg of any size is ``ron_wl_ohm * L / W``. The subthreshold current
is taken from the main sweep at VGS = 0.3 V and VDS = 0.9 V, and from a second sweep at 85 C.
Saturation current and Cgg at VGS = VDS = VDD give the intrinsic C V / I of each device.

The delay table uses inverters at L = 0.15 um. Each stage is driven by an equal stage that also
drives three dummies, and is loaded by four copies of itself, each of which drives an inverter
four times as wide (fan-out of 4). The input edge is 100 ps. No wire load is added.

.. list-table:: Delay stages
   :header-rows: 1

   * - stage
     - NMOS W (um)
     - PMOS W (um)
   * - min_inv
     - 0.42
     - 0.42
   * - pair_1x
     - 0.42
     - 0.84
   * - pair_2x
     - 0.84
     - 1.68
   * - pair_4x
     - 1.68
     - 3.36

Files
-----

Every file is a CSV with one header line. Values are in SI units unless the column name says
otherwise.

.. list-table:: build/tables/gmid.csv, one row for each corner, device, length and VGS
   :header-rows: 1

   * - column
     - meaning
   * - corner
     - kit corner (tt, ss, ff)
   * - device
     - kit device name
   * - l_um, w_um
     - drawn length and width
   * - vds_v, vgs_v
     - bias (VDS = 0.9 V)
   * - id_per_w_a_um
     - drain current per um of width
   * - gm_id_per_v
     - gm/ID
   * - gm_s, gds_s
     - transconductance and output conductance of the 1 um device
   * - gm_gds
     - intrinsic gain
   * - cgg_f
     - gate capacitance of the 1 um device
   * - ft_hz
     - transit frequency
   * - vth_v
     - threshold estimate of the device, repeated on each row

.. list-table:: build/tables/devices.csv, one row for each corner, device and length
   :header-rows: 1

   * - column
     - meaning
   * - corner, device, l_um, w_um, vth_v
     - as in gmid.csv
   * - ron_wl_ohm
     - on-resistance times W/L at VGS = 1.8 V, VDS = 50 mV
   * - isub_27c_a_um, isub_85c_a_um
     - drain current per um at VGS = 0.3 V, VDS = 0.9 V, at 27 C and 85 C
   * - idsat_1v80_a_um, idsat_1v62_a_um
     - drain current per um at VGS = VDS = 1.8 V and 1.62 V
   * - cgg_1v80_f_um, cgg_1v62_f_um
     - gate capacitance per um at the same bias
   * - cv_i_1v80_s, cv_i_1v62_s
     - Cgg VDD / Idsat

.. list-table:: build/tables/delay.csv, one row for each corner, supply and stage
   :header-rows: 1

   * - column
     - meaning
   * - corner, vdd_v, stage
     - kit corner, supply and stage name
   * - wn_um, wp_um, l_um
     - device sizes of the stage
   * - tphl_ps, tplh_ps
     - output falling and rising delay at half supply
   * - tpd_ps, worst_ps
     - mean and larger of the two

The folder ``build/tables/runs/CORNER`` keeps each corner's deck, log and raw ngspice output.

Typical figures
---------------

The figures below come from ``make tables`` at the tt corner.

.. list-table:: Devices at tt, W = 1 um
   :header-rows: 1

   * - device
     - L (um)
     - threshold (V)
     - Ron W/L (kohm)
     - I at 0.3 V, 27 C (A/um)
     - I at 0.3 V, 85 C (A/um)
   * - nfet_01v8
     - 0.15
     - 0.66
     - 5.6
     - 2.3e-10
     - 2.0e-9
   * - nfet_01v8_lvt
     - 0.15
     - 0.57
     - 5.3
     - 2.0e-9
     - 1.3e-8
   * - nfet_01v8_lvt
     - 1
     - 0.47
     - 3.8
     - 2.6e-9
     - 1.3e-8
   * - pfet_01v8
     - 0.15
     - 0.59
     - 24.7
     - 6.2e-9
     - 7.0e-8
   * - pfet_01v8
     - 1
     - 0.92
     - 18.3
     - 9.3e-13
     - 4.2e-12
   * - pfet_01v8_lvt
     - 0.35
     - 0.28
     - 13.0
     - 5.9e-7
     - 1.8e-6
   * - pfet_01v8_lvt
     - 1
     - 0.48
     - 11.4
     - 2.0e-8
     - 1.2e-7

Note that the short ``pfet_01v8_lvt`` conducts about 0.6 uA/um at 0.3 V and 27 C, because its
threshold rolls off strongly below L = 1 um. A trigger device that must stay off at a given well
voltage should be checked against the 85 C column at its own length.

.. list-table:: Fan-out-of-4 delay at tt, 27 C
   :header-rows: 1

   * - stage
     - tpd at 1.8 V (ps)
     - tpd at 1.62 V (ps)
   * - min_inv
     - 71
     - 86
   * - pair_1x
     - 69
     - 82
   * - pair_2x
     - 66
     - 79
   * - pair_4x
     - 64
     - 76

At ss and 1.62 V the min_inv stage takes 112 ps and pair_1x 104 ps.
