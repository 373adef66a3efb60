* gw_sensor p-well trip margin on a slow ramp, without device probes so that it runs on extracted blocks
.include netlist/gw_sensor.sp

VDD vdd 0 {vdd}
VSS vss 0 0

* inputs, trim code 15
RT0 t0 vdd 1k
RT1 t1 vdd 1k
RT2 t2 vdd 1k
RT3 t3 vdd 1k
RIP injp vss 1k
RIN injn vss 1k
RAI ain vss 1k
VRST rsts 0 pwl(0 0 0.1u 0 0.1001u {vdd} 0.5u {vdd} 0.5001u 0)
RRST rsts rst 1k

X1 nwtap pwtap t0 t1 t2 t3 rst injp injn ain flag alarm vdd vss gw_sensor
XLF flag vss vss vdd vdd flag_load sky130_fd_sc_hd__inv_1
XLA alarm vss vss vdd vdd alarm_load sky130_fd_sc_hd__inv_1

* lumped well loads, as in the sensor bench
XJPW vss vss vss pwtap sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=75 as=75 pd=0 ps=0
XJNW vdd vdd vdd nwtap sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=30 as=30 pd=0 ps=0
CJPW pwtap nwtap {sw_pw_dnw_cj*1e-12*800/1.61+3.743e-16*sw_func_pw_dnw_cj*1200/1.41}
CDDN nwtap vss {sw_dnw_sub_cj*1e-12*1800/1.65+8.1664e-16*sw_func_dnw_sub_cj*180/1.34}

* slow ramp, 0 to 8 ua into the p-well over 9 us
IRP vss pwtap pwl(0 0 1u 0 10u 8u 10.01u 0)

.control
save v(flag) v(pwtap) v(x1.pwref) v(vdd)
tran 10n 10u
meas tran vdd_v find v(vdd) at=0.5u
let half = vdd_v / 2
set halfv = $&half
meas tran pw_rest find v(pwtap) at=0.9u
meas tran pw_trip find v(pwtap) when v(flag)=$halfv rise=1 from=1u to=10u
meas tran pwref_v find v(x1.pwref) at=0.9u
let pwell_trip_mv = 1000 * (pw_trip - pw_rest)
let pwref_mv = 1000 * pwref_v
print pwell_trip_mv pwref_mv
.endc
.end
