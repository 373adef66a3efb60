* gw_sensor power-up, hit and reset with the array's well junctions
.include netlist/gw_sensor.sp
.include netlist/gw_array_load.sp

.param tramp=1u
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VSS vss 0 0

* inputs, trim code 8
RT0 t0 vss 1k
RT1 t1 vss 1k
RT2 t2 vss 1k
RT3 t3 vdd 1k
RIP injp vss 1k
RIN injn vss 1k
RAI ain vss 1k
VRST rsts 0 pwl(0 0 45u 0 45.0001u {vdd} 45.1u {vdd} 45.1001u 0)
RRST rsts rst 1k

X1 nwtap pwtap t0 t1 t2 t3 rst injp injn ain flag alarm vdd vss gw_sensor

* output loads
XLF flag vss vss vdd vdd flag_load sky130_fd_sc_hd__inv_1
XLA alarm vss vss vdd vdd alarm_load sky130_fd_sc_hd__inv_1

* well loads: the array's junctions and its well junctions, from the drawn cell
XARRAY vdd vss nwtap pwtap gw_array_load

* hit into the p-well, 50 ns, far above threshold, after the power-up hold (about 11 us at tt)
* has let the latch go
IHIT vss pwtap pwl(0 0 42u 0 42.001u 60u 42.05u 60u 42.051u 0)

* the latch's release takes about 15 ns and moves a few fC a node, under the default charge
* tolerance, so at default tolerances the 1 ms ramp stepped over it in one step of 100 to 300 ns and
* the latch could land in either state. At reltol 1e-5 the release is taken in steps under 1 ns.
.option reltol=1e-5

.control
save v(flag) v(alarm) v(x1.xbbics.outa) v(x1.xbbics.outb) v(vdd)
tran 5n 47u 0 50n
meas tran flag_ramp_fast find v(flag) at=40u
meas tran alarm_ramp_fast find v(alarm) at=40u
let latch = v(x1.xbbics.outa) - v(x1.xbbics.outb)
meas tran latch_ramp_fast find latch at=40u
meas tran flag_hit max v(flag) from=42u to=42.9u
meas tran alarm_reset find v(alarm) at=46.9u
set stand1 = $&flag_ramp_fast
set stand2 = $&alarm_ramp_fast
set hit = $&flag_hit
meas tran supply_fast find v(vdd) at=40u
set half1 = $&supply_fast
set after = $&alarm_reset

alterparam tramp=1m
reset
* the 1 ms ramp steps at up to 300 ns, the supply 0.54 mV a step
tran 300n 1.003m
meas tran flag_ramp_slow find v(flag) at=1.002m
meas tran alarm_ramp_slow find v(alarm) at=1.002m
let latch = v(x1.xbbics.outa) - v(x1.xbbics.outb)
meas tran latch_ramp_slow find latch at=1.002m
let half = $half1 / 2
let stood = ($stand1 gt half) + ($stand2 gt half) + (flag_ramp_slow gt half) + (alarm_ramp_slow gt half)
let alarm_after_ramp = stood gt 0
let hit_detected = $hit gt half
let alarm_after_reset = ($after gt half) or (hit_detected eq 0)
print alarm_after_ramp alarm_after_reset hit_detected
rusage all
.endc
.end
