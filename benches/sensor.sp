* gw_sensor trip margins on slow ramps, rest currents against the hold currents, and pwref
.include netlist/gw_sensor.sp
.include netlist/gw_array_load.sp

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
VRST rsts 0 pwl(0 0 0.1u 0 0.1001u {vdd} 0.5u {vdd} 0.5001u 0 11u 0 11.0001u {vdd} 11.5u {vdd} 11.5001u 0)
RRST rsts rst 1k

X1 nwtap pwtap t0 t1 t2 t3 rst injp injn ain flag alarm vdd vss gw_sensor
XLF flag vss vss vdd vdd flag_load sky130_fd_sc_hd__inv_1
XLA alarm vss vss vdd vdd alarm_load sky130_fd_sc_hd__inv_1

* well loads: the array's junctions, the p-well to deep n-well and deep n-well to substrate capacitances
XARRAY vdd vss nwtap pwtap gw_array_load
CJPW pwtap nwtap {sw_pw_dnw_cj*1e-12*800/1.61+3.743e-16*sw_func_pw_dnw_cj*1200/1.41}
CDDN nwtap vss {sw_dnw_sub_cj*1e-12*1800/1.65+8.1664e-16*sw_func_dnw_sub_cj*180/1.34}

* slow ramps, 10 us each: 0 to 8 ua into the p-well, then 0 to 100 ua out of the n-well
IRP vss pwtap pwl(0 0 1u 0 10u 8u 10.01u 0)
IRN nwtap vss pwl(0 0 12u 0 21u 100u 21.01u 0)

.control
* tools/sensor_bench.py runs this deck and maps each device probe onto the netlist in use
save v(flag) v(pwtap) v(nwtap) v(x1.pwref) v(vdd)
+ @m.x1.xbbics.xmn2.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xbbics.xmp2a.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xwellbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xwellbias.xmnd0.msky130_fd_pr__nfet_01v8[id]
+ @m.x1.xwellbias.xmnrn.msky130_fd_pr__nfet_01v8[id]
tran 10n 21u
meas tran vdd_v find v(vdd) at=0.5u
let half = vdd_v / 2
set halfv = $&half
meas tran pw_rest find v(pwtap) at=0.9u
meas tran pw_trip find v(pwtap) when v(flag)=$halfv rise=1 from=1u to=10u
meas tran pwref_v find v(x1.pwref) at=0.9u
meas tran nw_rest find v(nwtap) at=11.9u
meas tran nw_trip find v(nwtap) when v(flag)=$halfv rise=1 from=12u to=21u
let pwell_trip_mv = 1000 * (pw_trip - pw_rest)
let nwell_trip_mv = 1000 * (nw_rest - nw_trip)
let pwref_mv = 1000 * pwref_v
set ptrip = $&pwell_trip_mv
set ntrip = $&nwell_trip_mv
set pref = $&pwref_mv

* rest currents of the triggers at 85 c and 105 c after a reset, against the hold currents,
* which are the mirror outputs' design multiples of their references (9 i_r on the p side, one master unit and four replica units on the n side, against four mp2 units)
option temp=85
tran 10n 1u
let mn2_id = @m.x1.xbbics.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran mn2 find mn2_id at=0.99u
let mp2_id = @m.x1.xbbics.xmp2a.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran mp2 find mp2_id at=0.99u
let mpr_id = @m.x1.xwellbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran mpr find mpr_id at=0.99u
let mnd_id = @m.x1.xwellbias.xmnd0.msky130_fd_pr__nfet_01v8[id]
meas tran mnd find mnd_id at=0.99u
let mnrn_id = @m.x1.xwellbias.xmnrn.msky130_fd_pr__nfet_01v8[id]
meas tran mnrn find mnrn_id at=0.99u
let rest_ratio_p_85c = 9 * abs(mpr) / abs(mn2)
let rest_ratio_n_85c = (abs(mnd) + 4 * abs(mnrn)) / (4 * abs(mp2))
set p85 = $&rest_ratio_p_85c
set n85 = $&rest_ratio_n_85c
option temp=105
tran 10n 1u
let mn2_id = @m.x1.xbbics.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran mn2 find mn2_id at=0.99u
let mp2_id = @m.x1.xbbics.xmp2a.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran mp2 find mp2_id at=0.99u
let mpr_id = @m.x1.xwellbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran mpr find mpr_id at=0.99u
let mnd_id = @m.x1.xwellbias.xmnd0.msky130_fd_pr__nfet_01v8[id]
meas tran mnd find mnd_id at=0.99u
let mnrn_id = @m.x1.xwellbias.xmnrn.msky130_fd_pr__nfet_01v8[id]
meas tran mnrn find mnrn_id at=0.99u
let rest_ratio_p_105c = 9 * abs(mpr) / abs(mn2)
let rest_ratio_n_105c = (abs(mnd) + 4 * abs(mnrn)) / (4 * abs(mp2))
let rest_ratio_p_85c = $p85
let rest_ratio_n_85c = $n85
let pwell_trip_mv = $ptrip
let nwell_trip_mv = $ntrip
let pwref_mv = $pref
print pwell_trip_mv nwell_trip_mv pwref_mv rest_ratio_p_85c rest_ratio_n_85c rest_ratio_p_105c rest_ratio_n_105c
rusage all
.endc
.end
