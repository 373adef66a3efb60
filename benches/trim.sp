* grey-well trim: production trim search by gw_trimctl on the transistor sensor and slice
.include netlist/gw_sensor.sp
.include netlist/gw_slice.sp

.param tclk = 25n
.param tstart = 300n
.param tstop = 17u
.csparam vhalf = {vdd/2}
.csparam tclk = {tclk}
.csparam tstop = {tstop}

* supply
* every VSS is ground itself, because a 0 V source for it stops gear at the first injector
* pulse (timestep too small on its branch)
VDD vdd 0 {vdd}

* tester: 40 MHz clock, reset, then test mode
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 100n 0 100.1n {vdd})
Rrst rst_src rst_n 50
Vtest test_src 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd})
Rtest test_src test 50
Valarm alarm_src 0 0
Ralarm alarm_src alarm_in 1k

* no stored code: the control starts from its default code and searches as on a new part
Vfuse fuse_src 0 0
Rfuse fuse_src fuse 1k
Cclk clk 0 2f
Crst rst_n 0 2f
Ctest test 0 2f

* logic model: Icarus through d_cosim, bridges with explicit delays
* the control's outputs leave 300 ps after their clock edge, near a flop's clock-to-output delay;
* at 10 ps nearly every output fell behind the analog step already taken, and once such a cut step
* was rejected ngspice went back behind the Icarus time ("time reversal"), which voids the run
Aif [clk rst_n test flag_rx fuse fuse fuse fuse fuse]
+ [clk_d rst_n_d test_d flag_d code_in3_d code_in2_d code_in1_d code_in0_d code_valid_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

Actl [clk_d rst_n_d test_d flag_d code_in3_d code_in2_d code_in1_d code_in0_d code_valid_d]
+ [trim3_d trim2_d trim1_d trim0_d inj_p_d inj_n_d sensor_rst_d
+ code3_d code2_d code1_d code0_d done_d fail_d flag_at_entry_d] trimctl
.model trimctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gw_trimctl.vvp"] delay=300p

Aof [trim3_d trim2_d trim1_d trim0_d inj_p_d inj_n_d sensor_rst_d
+ code3_d code2_d code1_d code0_d done_d fail_d flag_at_entry_d]
+ [trim3_l trim2_l trim1_l trim0_l inj_p_l inj_n_l sensor_rst_l
+ code3 code2 code1 code0 done fail flag_at_entry] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* drivers into the sensor
Xbt0 trim0_l 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xbt1 trim1_l 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xbt2 trim2_l 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xbt3 trim3_l 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xbip inj_p_l 0 0 vdd vdd inj_p sky130_fd_sc_hd__buf_2
Xbin inj_n_l 0 0 vdd vdd inj_n sky130_fd_sc_hd__buf_2
Xbrs sensor_rst_l 0 0 vdd vdd sensor_rst sky130_fd_sc_hd__buf_2

* receivers of the sensor's outputs
Xrf flag 0 0 vdd vdd flag_rx sky130_fd_sc_hd__buf_1
Xra alarm 0 0 vdd vdd alarm_rx sky130_fd_sc_hd__buf_1
Cra alarm_rx 0 5f

* sensor and its well load
Xsensor nwtap pwtap trim0 trim1 trim2 trim3 sensor_rst inj_p inj_n alarm_in flag alarm vdd 0
+ gw_sensor

* the latch starts out of alarm, as the power-up bench leaves it: OUTB is held low through the
* operating point and let go at 1 ns, because the operating point of the latch alone is metastable
* (with the drawn cell's loads it settled in alarm, and the search stopped on a standing FLAG)
Vpreset preset 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
.model preset_switch sw vt={vdd/2} vh=0 ron=1k roff=1e12
Slatch xsensor.xbbics.outb 0 preset 0 preset_switch

* slice idle: bit lines precharged, word lines off
Xslice bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl vdd 0 nwtap pwtap
+ gw_slice
Rbl0 bl0 vdd 1k
Rbl1 bl1 vdd 1k
Rbl2 bl2 vdd 1k
Rbl3 bl3 vdd 1k
Rbl4 bl4 vdd 1k
Rbl5 bl5 vdd 1k
Rbl6 bl6 vdd 1k
Rbl7 bl7 vdd 1k
Rbl8 bl8 vdd 1k
Rbl9 bl9 vdd 1k
Rbl10 bl10 vdd 1k
Rbl11 bl11 vdd 1k
Rbl12 bl12 vdd 1k
Rbl13 bl13 vdd 1k
Rbl14 bl14 vdd 1k
Rbl15 bl15 vdd 1k
Rblb0 blb0 vdd 1k
Rblb1 blb1 vdd 1k
Rblb2 blb2 vdd 1k
Rblb3 blb3 vdd 1k
Rblb4 blb4 vdd 1k
Rblb5 blb5 vdd 1k
Rblb6 blb6 vdd 1k
Rblb7 blb7 vdd 1k
Rblb8 blb8 vdd 1k
Rblb9 blb9 vdd 1k
Rblb10 blb10 vdd 1k
Rblb11 blb11 vdd 1k
Rblb12 blb12 vdd 1k
Rblb13 blb13 vdd 1k
Rblb14 blb14 vdd 1k
Rblb15 blb15 vdd 1k
Rrbl rbl vdd 1k
Rwl0 wl0 0 1k
Rwl1 wl1 0 1k
Rwl2 wl2 0 1k
Rwl3 wl3 0 1k
Rwl4 wl4 0 1k
Rwl5 wl5 0 1k
Rwl6 wl6 0 1k
Rwl7 wl7 0 1k
Rwl8 wl8 0 1k
Rwl9 wl9 0 1k
Rwl10 wl10 0 1k
Rwl11 wl11 0 1k
Rwl12 wl12 0 1k
Rwl13 wl13 0 1k
Rwl14 wl14 0 1k
Rwl15 wl15 0 1k
Rrwl rwl 0 1k

.control
save v(trim0) v(trim1) v(trim2) v(trim3) v(inj_p) v(inj_n) v(sensor_rst) v(flag)
+ v(code0) v(code1) v(code2) v(code3) v(done) v(fail) v(flag_at_entry) v(pwtap) v(nwtap)

* the run ends once the control raises done
stop when v(done) > $&vhalf
tran 1n $&tstop

let far = 2 * tstop
let code_t = (v(trim0) gt vhalf) + 2 * (v(trim1) gt vhalf) + 4 * (v(trim2) gt vhalf) + 8 * (v(trim3) gt vhalf)
let p_on = v(inj_p) gt vhalf
let n_on = v(inj_n) gt vhalf
let reset_on = v(sensor_rst) gt vhalf

* own search: FLAG between each pulse and the control's sample, which its synchroniser takes
* two clock cycles before the reset that follows the pulse
let bench_code = -1
let k = 0
while k < 16
  let in_code = code_t eq k
  let p_start = vecmin(time + far * (1 - p_on * in_code))
  let n_start = vecmin(time + far * (1 - n_on * in_code))
  let p_end = vecmax(time * p_on * in_code)
  let n_end = vecmax(time * n_on * in_code)
  let p_sample = vecmin(time + far * (1 - reset_on * (time gt p_end))) - 2 * tclk
  let n_sample = vecmin(time + far * (1 - reset_on * (time gt n_end))) - 2 * tclk
  let p_flag = vecmax(v(flag) * (time ge p_start) * (time le p_sample)) gt vhalf
  let n_flag = vecmax(v(flag) * (time ge n_start) * (time le n_sample)) gt vhalf
  if p_start > tstop
    let p_flag = 0
  end
  if n_start > tstop
    let n_flag = 0
  end
  echo "code $&k: flag_p = $&p_flag flag_n = $&n_flag"
  if bench_code < 0
    if p_flag * n_flag > 0
      let bench_code = k
    end
  end
  let k = k + 1
end

* read-out at the end of the run
let last = length(time) - 1
let code = (v(code0)[last] gt vhalf) + 2 * (v(code1)[last] gt vhalf) + 4 * (v(code2)[last] gt vhalf) + 8 * (v(code3)[last] gt vhalf)
let done_seen = vecmax(v(done)) gt vhalf
let fail_seen = vecmax(v(fail)) gt vhalf
let entry_flag_seen = vecmax(v(flag_at_entry)) gt vhalf
let search_ok = done_seen * (1 - fail_seen) * (bench_code ge 0) * (code eq bench_code)
let search_time_us = time[last] * 1e6
print bench_code done_seen fail_seen entry_flag_seen search_time_us
print code
print search_ok
rusage all
.endc
.end
