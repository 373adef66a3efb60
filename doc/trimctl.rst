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
