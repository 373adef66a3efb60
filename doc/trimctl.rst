Production test control
=======================

``gw_trimctl`` (``rtl/gw_trimctl.sv``) finds the sensor's trim code on the tester. While TEST
is high it steps the code from 0 (least sensitive, every leg on) to 15 (base leg only), fires
the injector's reference pulse into each well at every code, and latches the first code at
which both pulses set the sensor's own FLAG. ALARM and ALARM_IN are not read, so an alarm from
another sensor in the chain cannot pick a code. The tester reads the result on CODE once DONE
is asserted. Outside test, TRIM drives the held code, which is 8 after reset.

The module runs from the 40 MHz test clock and is compiled for simulation by ``make rtl``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - in
     - test clock, 40 MHz
   * - rst_n
     - in
     - asynchronous reset, active low
   * - test
     - in
     - test mode, synchronised by two flip-flops
   * - flag
     - in
     - the sensor's FLAG, synchronised by two flip-flops
   * - trim[3:0]
     - out
     - trim code to the sensor (search code during a search, held code otherwise)
   * - inj_p, inj_n
     - out
     - injector enables for the p-well and n-well legs
   * - sensor_rst
     - out
     - the sensor's RST
   * - code[3:0]
     - out
     - held code
   * - done
     - out
     - asserted when a search has ended
   * - fail
     - out
     - asserted with done when the search found no code or saw FLAG high before a pulse

Every output is reset by rst_n, and trim and code reset to 8.

Search sequence
---------------

A search starts when TEST is seen high. DONE and FAIL are cleared and the search code starts at
0. Each code runs the steps below for the p-well leg and then for the n-well leg.

.. list-table:: Steps of one leg
   :header-rows: 1

   * - step
     - clock cycles
     - action
   * - clear
     - 4
     - sensor_rst asserted
   * - settle
     - 8
     - sensor_rst released, wells settle at the new code
   * - check
     - 0
     - FLAG must be low at the end of settle, otherwise the search fails
   * - pulse
     - 2
     - inj_p (or inj_n) asserted for 50 ns
   * - wait
     - 4
     - FLAG is sampled on the last edge, which also asserts sensor_rst

The sample is taken from the second synchroniser flip-flop, so it reflects FLAG as it was two
cycles before the reset edge (100 ns after the pulse starts). One code takes 36 cycles (0.9 us),
and a search through all 16 codes ends about 14.8 us after TEST rises. The cycle counts are
module parameters. Settle lasts 200 ns, at least four well time constants (R_leg C_pw of 19
to 45 ns).

The code changes on the same edge that asserts sensor_rst, so the trim lines never move while
the sensor is armed. After the decision, sensor_rst is held for one more clear step to remove
the last flag before DONE rises.

.. list-table:: Results
   :header-rows: 1

   * - case
     - done
     - fail
     - code
   * - both legs flag at code k, and at no earlier code
     - 1
     - 0
     - k
   * - no code flags both legs
     - 1
     - 1
     - 15
   * - FLAG high before a pulse
     - 1
     - 1
     - 15

A failed search holds code 15, the most sensitive setting, because a false alarm in service is
safer than a missed hit. If TEST falls during a search, the search is abandoned, the injector
and sensor_rst are released and the previous held code is kept.

Transistor testbench
--------------------

``benches/trim.sp`` runs the search at one corner with the module in Icarus through ngspice's
``d_cosim`` model (``sim_args`` points at ``build/rtl/gw_trimctl.vvp``). The clock, reset and
TEST come from the tester through 50 ohm and 100 ps edges. The transistor ``gw_sensor`` is
loaded by ``gw_slice`` with its bit lines held at VDD and every word line off.

The logic reaches the sensor through DAC bridges (100 ps edges) and a ``sky130_fd_sc_hd__buf_2``
on every line, so TRIM, RST, INJ_P and INJ_N have real driver edges. FLAG and ALARM each drive a
``sky130_fd_sc_hd__buf_1``, and the buffered FLAG returns to the logic through an ADC bridge at
VDD/2. Every bridge and the ``d_cosim`` instance are given 10 ps delays in place of the 1 ns
defaults.

The run stops when DONE rises, or at 17 us. The testbench then repeats the search from the
analog waveforms alone. For every code it takes the largest FLAG voltage between the start of
each reference pulse and the control's sample time (two clock periods before the reset that
follows the pulse), and the first code at which both legs exceed VDD/2 is the testbench's own
result. No measure statement is used, so a code that was never visited simply reads as not
flagged.

.. list-table:: Printed figures
   :header-rows: 1

   * - figure
     - meaning
   * - search_ok
     - 1 when DONE rose, FAIL never rose, and the code read out equals the testbench's own result
   * - code
     - code read from CODE at the end of the run
   * - bench_code
     - the testbench's own result (-1 if no code flagged both legs)
   * - done_seen, fail_seen
     - DONE and FAIL seen high during the run
   * - search_time_us
     - time at which the run ended

The testbench runs through signoff only, one corner at a time::

   make rtl
   signoff sim signoff/grey-well.toml trim --corner tt -j 2

Results
-------

The run below was made with ``signoff sim signoff/grey-well.toml trim --corner tt -j 2`` on the
schematics of ``gw_sensor`` and ``gw_slice`` (run folder
``build/signoff/grey-well.sim.trim``). It took 7.5 minutes.

.. list-table:: Trim search at tt
   :header-rows: 1

   * - figure
     - value
   * - search_ok
     - 1
   * - code
     - 14
   * - bench_code
     - 14
   * - search_time_us
     - 14.0

In that run the n-well reference sets FLAG from code 6 upwards and the p-well reference only at
code 14, so the p-well leg decides the code and leaves one code of margin at typical.

Stock flow
----------

``tools/flow.py`` (``make flow``) takes the module through the stock OpenROAD-flow-scripts flow
of ``$FLOW_HOME`` (by default ``/opt/orfs/flow``) on sky130hd, from the RTL to the final report,
and prints three figures. The flow reads ``rtl/gw_trimctl.sv`` through the slang frontend, and
the constraints in ``flow/constraint.sdc`` apply to every port that the RTL declares, so new
ports need no change to the flow. The run is made in ``$SIGNOFF_DIR`` when it is set, and in
``build/flow`` otherwise. The flow's own folders there are removed first.

.. list-table:: Flow settings (``flow/config.mk``, ``flow/constraint.sdc``)
   :header-rows: 1

   * - setting
     - value
   * - slow corner
     - ``sky130_fd_sc_hd__ss_100C_1v60``
   * - fast corner
     - ``sky130_fd_sc_hd__ff_n40C_1v95``
   * - clock
     - clk, 25 ns, uncertainty 0.2 ns (setup) and 0.05 ns (hold)
   * - input and output delays
     - 5 ns (max) and 0 ns (min) on every port but clk
   * - input driver, output load
     - ``sky130_fd_sc_hd__buf_2``, 10 fF
   * - derate
     - 0.95 early, 1.05 late, on cells and nets
   * - hold repair margin
     - 0.1 ns (``HOLD_SLACK_MARGIN``)
   * - core utilisation, placement density
     - 30 %, 0.6
   * - cores
     - 1 (``NUM_CORES``)

Both corners are loaded in every step, so the flow repairs setup and hold at both. The inputs
TEST and FLAG enter synchronisers, and rst_n is asynchronous, but each is timed against the
clock like the other inputs. Their paths show up as recovery and removal checks, which count as
setup and hold below.

The slacks are taken by ``flow/slack.tcl``, which the flow runs after its final report
(``POST_FINAL_REPORT_TCL``) on the final database, with the parasitics that the flow extracted
and both corners loaded. It sets the 5 % derate again and writes the worst setup and hold slack
of each corner to ``6_corner_slack.rpt``. The script exits non-zero, and prints no figure, when
a tool is missing, the flow fails, or a report is missing or cannot be read.

.. list-table:: Printed figures
   :header-rows: 1

   * - figure
     - meaning
   * - route_violations
     - DRC violations left by the detailed router (``detailedroute__route__drc_errors``)
   * - setup_slack_ns
     - worst setup or recovery slack over the slow and fast corners
   * - hold_slack_ns
     - worst hold or removal slack over the slow and fast corners

The figures below come from ``signoff sim signoff/grey-well.toml flow --out
build/signoff/flow_sim`` at commit 9866d84, which took 1.8 minutes of wall time on one core
and at most 0.6 GB of memory. The routed block holds 268 cells (35 flip-flops, 23 timing-repair
buffers, 8 clock-tree cells) on a die of 79.4 um by 79.4 um.

.. list-table:: Flow results
   :header-rows: 1

   * - figure
     - slow
     - fast
     - worst
   * - route_violations
     -
     -
     - 0
   * - setup_slack_ns
     - 17.285
     - 18.853
     - 17.285
   * - hold_slack_ns
     - 0.372
     - 0.090
     - 0.090

The worst setup path is the recovery check from rst_n at the slow corner, and the worst hold
path is the removal check from rst_n at the fast corner, behind the delay cells that the hold
repair inserted.
