Production test control
=======================

``gw_trimctl`` (``rtl/gw_trimctl.sv``) sets the sensor's trim code. In service it drives the
part's held code onto TRIM. On the tester, while TEST is high, it steps the code from 0 (least
sensitive, every leg on) to 15 (base leg only), fires the injector's reference pulse into each
well at every code, and latches the first code at which both pulses set the sensor's own FLAG.
ALARM and ALARM_IN are not read, so an alarm from another sensor in the chain cannot pick a
code. The tester reads the result on CODE once DONE is asserted and stores it in the part's
fuses or OTP, which return it on CODE_IN with CODE_VALID at every later reset.

The code is found once at 27 C and 1.8 V and held over temperature and supply. The module runs
from the 40 MHz test clock and is compiled for simulation by ``make rtl``.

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
   * - code_in[3:0]
     - in
     - stored trim code from fuses or OTP, static while the part runs
   * - code_valid
     - in
     - high when code_in holds a stored code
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
     - asserted when a search has ended, and held until the next search starts
   * - fail
     - out
     - asserted with done when the search found no code or saw FLAG high before a pulse
   * - flag_at_entry
     - out
     - FLAG was high when the last search started, held until the next search starts

The port order above is the order of the ``d_cosim`` bridge in ``benches/trim.sp``. Every output
is reset by rst_n. While rst_n is low, and until the first clock edge after it rises, trim and
code follow code_in when code_valid is high and DEFAULT_CODE (8) otherwise. The held code is
loaded from them on that first edge. The other outputs reset to 0.

Held code
---------

.. list-table::
   :header-rows: 1

   * - case
     - code on TRIM and CODE
   * - after reset, code_valid high
     - code_in, from the reset on
   * - after reset, code_valid low (no stored code)
     - 8
   * - after a search that found code k, until the next reset
     - k
   * - after a failed search, until the next reset
     - 15
   * - after a search abandoned before DONE
     - the code held before the search

The fuses are read only at reset. A part whose fuses have not been written must present
code_valid low.

Search sequence
---------------

A search starts when TEST has passed both synchroniser flip-flops. DONE, FAIL and flag_at_entry
are cleared, FLAG is checked (see Entering test), and the search code starts at 0. Each code
runs the steps below for the p-well leg and then for the n-well leg.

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
cycles before the reset edge (100 ns after the pulse starts). A flag that rises later than that
is not counted. One code takes 36 cycles (0.9 us), and DONE rises 14.6 us after TEST for a part
whose first flagging code is 15. The cycle counts are module parameters (RESET_CYCLES,
SETTLE_CYCLES, PULSE_CYCLES, WAIT_CYCLES). Settle lasts 200 ns, about one p-well time constant
(R_leg C_pw, about three times the 50 ns pulse with the drawn cell), so a pulse starts with part
of the previous one's charge still on the p-well.

The trim lines change only on an edge that asserts sensor_rst, so they never move while the
sensor is armed. After the decision, sensor_rst is held for one more clear step to remove the
last flag, and the held code, FAIL and DONE are updated together when it is released.

.. list-table:: Results
   :header-rows: 1

   * - case
     - done
     - fail
     - flag_at_entry
     - code
   * - both legs flag at code k, and at no earlier code
     - 1
     - 0
     - 0
     - k
   * - no code flags both legs
     - 1
     - 1
     - 0
     - 15
   * - FLAG high before a pulse
     - 1
     - 1
     - 0
     - 15
   * - FLAG high when the search starts
     - 1
     - 1
     - 1
     - 15

A failed search holds code 15, the most sensitive setting, because a false alarm in service is
safer than a missed hit. DONE, FAIL, flag_at_entry and CODE stay valid after TEST falls, so the
tester can read them in service.

Entering test
-------------

On the edge that starts a search the control samples FLAG from its synchroniser before it
asserts the first reset. If FLAG is high (a latch set before TEST, for example by a hit or at
power-up), flag_at_entry is set, no pulse is fired, sensor_rst is asserted for one clear step
with TRIM at 15, and the search ends with DONE, FAIL and code 15. A standing alarm is therefore
never cleared without a record. Outside test the control never asserts sensor_rst except on
leaving test, so an alarm raised in service stays set.

Leaving test
------------

TEST may fall at any time, during a search or after it. The first synchroniser flip-flop takes
TEST low on the next clock edge, and from that edge inj_p and inj_n are forced low, because
they are gated by that flip-flop. On the following edge the control leaves whatever state it is
in through a clear step:

#. TRIM returns to the held code and sensor_rst is asserted on the same edge.
#. sensor_rst is held for RESET_CYCLES (4 cycles).
#. sensor_rst is released and the sensor is armed at the held code in service.

So no injector pulse leaves the block once an edge has sampled TEST low, and the latch is
cleared of any flag that the last pulse set before the part enters service. A pulse in progress
is cut short. The clear step ends six clock edges after TEST falls. When TEST rises again during
the clear step, the new search starts after it.

Note that the gate and the pulse register can switch on the same edge, when the first
synchroniser flip-flop falls on the edge that would start a pulse. The gate can then pass a
runt of a few tens of ps, and the clear step that follows removes anything it could set.

A search abandoned before DONE leaves the held code it found before, with DONE and FAIL low.

Reset during a search
---------------------

rst_n clears the control at once: the injector and sensor_rst go low, and TRIM and CODE return
to the stored code (or 8). sensor_rst is not asserted by reset, so a flag that the last pulse
set is still standing when rst_n rises. If TEST is still high, the next search reports it as a
flag at entry and fails. The tester should therefore drop TEST and let the clear step run before
it resets a part in the middle of a search.

Logic bench
-----------

``tests/logic/gw_trimctl_tb.sv`` runs ``gw_trimctl`` in Icarus against a behavioural sensor
(``tests/logic/gw_sensor_model.sv``). In the model, a pulse on a leg sets FLAG after a latency
(15 ns unless a case says otherwise) when the trim code is at or above that well's threshold
code, sensor_rst clears FLAG and cancels a pending set, and ALARM is FLAG or ALARM_IN. The
control's flag input is wired to FLAG only. A well can also be made to trip at rest, after every
reset release from a given code up, and a flag can be set at any time to stand for a hit or a
latch that powered up set.

Monitors check every case for the rules below:

* inj_p and inj_n are never on together, and never while sensor_rst is asserted.
* Every pulse lasts PULSE_CYCLES unless TEST or rst_n cut it.
* No pulse starts with TEST low, and no injector is on after an edge has sampled TEST low.
* No pulse fires while FLAG is high.
* TRIM moves only with sensor_rst asserted (or with rst_n low).

.. list-table:: Cases of the logic bench
   :header-rows: 1

   * - case
     - expected
   * - reset with code_valid low, and with code_valid high at codes 11, 0 and 15
     - TRIM and CODE at 8, 11, 0 and 15 during reset, on the first cycle and in service
   * - thresholds (p, n) of (0, 0), (9, 6), (3, 7) and (15, 3)
     - codes 0, 9, 7 and 15 without FAIL, with pulses p then n at codes 0 to k in order
   * - one well or neither ever flags
     - FAIL, code 15, 32 pulses
   * - both wells, the p-well or the n-well flagging 110 ns after the pulse
     - FAIL and code 15, because the sample reflects FLAG at 100 ns
   * - both wells flagging 90 ns after the pulse
     - the threshold code
   * - ALARM_IN high, with wells flagging from codes 9 and 6, and with no well flagging
     - codes 9 and 15 as without ALARM_IN, while the model's ALARM is high throughout
   * - the sensor trips at rest from code 5
     - FAIL and code 15 at the check before the code 5 pulse, 10 pulses
   * - a hit during the n-leg settle at code 2
     - FAIL and code 15, 5 pulses
   * - a latch set in service before TEST (finding R8)
     - the flag survives 40 cycles in service, then FAIL, flag_at_entry, code 15, no pulse, FLAG cleared
   * - a flag set on the cycle TEST rises, and a FLAG stuck high
     - FAIL, flag_at_entry, code 15, no pulse
   * - a search after the latch was cleared
     - flag_at_entry low again and the threshold code
   * - reset after a search, with and without a stored code
     - the stored code (11) or 8 replaces the found code
   * - TEST dropped in clear, in every cycle from the start of settle at code 1 to the next
       clear (16 cases), in finish (3 cases) and in hold
     - no pulse after an edge sampled TEST low, TRIM at the held code from the second edge,
       sensor_rst high for 4 cycles, FLAG clear and 40 quiet cycles in service, with the
       earlier held code unless DONE had risen
   * - a search after an abandoned one
     - the threshold code
   * - rst_n asserted during settle, then a new search with TEST still high
     - outputs cleared at once with TRIM at the stored code, then the threshold code
   * - rst_n asserted after a flagging p-leg pulse, then a new search
     - the standing flag is reported: FAIL, flag_at_entry, code 15

The case where TEST is dropped in the last settle cycle is the one in which the first
synchroniser flip-flop falls on the edge that would start the pulse, with the second one still
high. The bench prints ``failures = N``, the number of failed checks, and ``checks = N``.

The reset test, ``tests/logic/gw_trimctl_reset_tb.sv``, brings rst_n up from unknown to low
with no clock edge and then runs 40 resets at random times. During each reset TEST and FLAG are
unknown and, in every fourth trial, so is the clock. code_valid is random, with code_in random
when it is high and unknown when it is low, because TRIM follows a valid code_in by design.
Every output is sampled after the reset edge, for three cycles in reset and for 80 cycles after
release with TEST and FLAG random. It prints ``reset_unknowns = N``, the number of output ports
found unknown over all samples.

``tools/logic_bench.py`` compiles both with ``iverilog -g2012`` into ``$SIGNOFF_DIR`` (or
``build/logic``), runs them and prints ``failures`` and ``reset_unknowns``. It exits non-zero,
and prints no figure for that bench, when a compilation or simulation fails, a figure line is
missing or garbled, or a bench made no check. It is the ``logic`` bench of
``signoff/grey-well.toml``, which holds the rows ``logic_bench`` and ``logic_reset``::

   signoff sim signoff/grey-well.toml logic

The planted fault ``tests/faults/flag_sampled_before_synchroniser.patch`` takes both legs'
samples from the first synchroniser flip-flop, which counts a flag that rises 110 ns after its
pulse.

Transistor testbench
--------------------

``benches/trim.sp`` runs the search at one corner with the module in Icarus through ngspice's
``d_cosim`` model (``sim_args`` points at ``build/rtl/gw_trimctl.vvp``). The clock, reset and
TEST come from the tester through 50 ohm and 100 ps edges. code_in and code_valid are tied low
through 1 kohm, so the part has no stored code and searches as a new part. The transistor
``gw_sensor`` is loaded by ``gw_slice`` with its bit lines held at VDD and every word line off.

The logic reaches the sensor through DAC bridges (100 ps edges) and a ``sky130_fd_sc_hd__buf_2``
on every line, so TRIM, RST, INJ_P and INJ_N have real driver edges. FLAG and ALARM each drive a
``sky130_fd_sc_hd__buf_1``, and the buffered FLAG returns to the logic through an ADC bridge at
VDD/2 with 10 ps delays. The ``d_cosim`` instance has a 300 ps delay, near a flip-flop's clock to
output delay, because with 10 ps the outputs fell behind the analog step already taken and
ngspice could step back behind the Icarus time.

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
   * - done_seen, fail_seen, entry_flag_seen
     - DONE, FAIL and flag_at_entry seen high during the run
   * - search_time_us
     - time at which the run ended

The testbench runs through signoff only, one corner at a time::

   make tables rtl gds
   signoff sim signoff/grey-well.toml trim --corner tt -j 1

Results
-------

The runs below were made on the tree of this change. The logic runs take about a second.

.. list-table:: Logic bench, run ``signoff sim signoff/grey-well.toml logic --out build/signoff/logic_sim``
   :header-rows: 1

   * - figure
     - value
     - row
   * - failures
     - 0 (1646 checks)
     - logic_bench, met
   * - reset_unknowns
     - 0 (3361 samples)
     - logic_reset, met

With ``tests/faults/flag_sampled_before_synchroniser.patch`` applied to a scratch copy of the
tree, ``python3 tools/logic_bench.py`` printed ``failures = 24`` and ``reset_unknowns = 0``. The
three cases with a flag 110 ns after the pulse found code 4 in place of FAIL and code 15, so the
fault is caught. The fault was not run through ``signoff run``.

The trim run was made with ``signoff sim signoff/grey-well.toml trim --corner tt --out
build/signoff/logic_trim -j 1`` after ``make tables rtl gds``. It simulated the four sensor
blocks from their Magic extraction and ``gw_slice`` from its schematic, and took 8.3 minutes
of wall time beside other simulations on the same machine.

.. list-table:: Trim search at tt, run ``build/signoff/logic_trim``
   :header-rows: 1

   * - figure
     - value
   * - search_ok
     - 1
   * - code
     - 13
   * - bench_code
     - 13
   * - fail_seen, entry_flag_seen
     - 0, 0
   * - search_time_us
     - 13.06

In that run the p-well reference set FLAG at every code from 0 and the n-well reference only
from code 13, so the n-well leg decided the code and left two codes of margin at typical. After the
n-well's injector leg was given 1.5 times the current (finding C10, sensor chapter), the same
bench in the clean-clone CI run at b9973b2 ended with search_ok = 1 at code 9 after 9.46 us.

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
