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

* well loads: the array's junctions and its well junctions, from the drawn cell
XARRAY vdd vss nwtap pwtap gw_array_load

* slow ramps, 10 us each: 0 to 8 ua into the p-well, then 0 to 100 ua out of the n-well
IRP vss pwtap pwl(0 0 1u 0 10u 8u 10.01u 0)
IRN nwtap vss pwl(0 0 12u 0 21u 100u 21.01u 0)

* sense nodes forced to mid-rail for the hold currents, open otherwise
VMID mid 0 {vdd/2}
RFA mid x1.xbbics.outa 1e12
RFB mid x1.xbbics.outb 1e12

.control
* tools/sensor_bench.py runs this deck and maps each device probe onto the netlist in use
save v(flag) v(pwtap) v(nwtap) v(x1.pwref) v(vdd)
+ @m.x1.xbbics.xmn2.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xbbics.xmp2a.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xbbics.xmp2b.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xbbics.xmp2c.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xbbics.xmp2d.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xbbics.xmph.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xbbics.xmnh.msky130_fd_pr__nfet_01v8[id]
+ @m.x1.xbbics.xmnhr0.msky130_fd_pr__nfet_01v8[id] @m.x1.xbbics.xmnhr1.msky130_fd_pr__nfet_01v8[id] @m.x1.xbbics.xmnhr2.msky130_fd_pr__nfet_01v8[id] @m.x1.xbbics.xmnhr3.msky130_fd_pr__nfet_01v8[id]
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

* rest currents of the triggers at 85 c and 105 c after a reset, then the hold currents with the
* sense nodes at mid-rail; tools/sensor_bench.py sums the devices and takes the ratios
set ptrip = $&pwell_trip_mv
set ntrip = $&nwell_trip_mv
set pref = $&pwref_mv
foreach hot 85 105
  option temp=$hot
  alter rfa = 1e12
  alter rfb = 1e12
  tran 10n 1u
  let mn2_id = @m.x1.xbbics.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
  meas tran mn2 find mn2_id at=0.99u
  echo "device $hot rest mn2 $&mn2"
  let mp2a_id = @m.x1.xbbics.xmp2a.msky130_fd_pr__pfet_01v8_lvt[id]
  meas tran mp2a find mp2a_id at=0.99u
  echo "device $hot rest mp2a $&mp2a"
  let mp2b_id = @m.x1.xbbics.xmp2b.msky130_fd_pr__pfet_01v8_lvt[id]
  meas tran mp2b find mp2b_id at=0.99u
  echo "device $hot rest mp2b $&mp2b"
  let mp2c_id = @m.x1.xbbics.xmp2c.msky130_fd_pr__pfet_01v8_lvt[id]
  meas tran mp2c find mp2c_id at=0.99u
  echo "device $hot rest mp2c $&mp2c"
  let mp2d_id = @m.x1.xbbics.xmp2d.msky130_fd_pr__pfet_01v8_lvt[id]
  meas tran mp2d find mp2d_id at=0.99u
  echo "device $hot rest mp2d $&mp2d"

  alter rfa = 1e-3
  alter rfb = 1e-3
  tran 10n 1u
  let mph_id = @m.x1.xbbics.xmph.msky130_fd_pr__pfet_01v8_lvt[id]
  meas tran mph find mph_id at=0.99u
  echo "device $hot hold mph $&mph"
  let mnh_id = @m.x1.xbbics.xmnh.msky130_fd_pr__nfet_01v8[id]
  meas tran mnh find mnh_id at=0.99u
  echo "device $hot hold mnh $&mnh"
  let mnhr0_id = @m.x1.xbbics.xmnhr0.msky130_fd_pr__nfet_01v8[id]
  meas tran mnhr0 find mnhr0_id at=0.99u
  echo "device $hot hold mnhr0 $&mnhr0"
  let mnhr1_id = @m.x1.xbbics.xmnhr1.msky130_fd_pr__nfet_01v8[id]
  meas tran mnhr1 find mnhr1_id at=0.99u
  echo "device $hot hold mnhr1 $&mnhr1"
  let mnhr2_id = @m.x1.xbbics.xmnhr2.msky130_fd_pr__nfet_01v8[id]
  meas tran mnhr2 find mnhr2_id at=0.99u
  echo "device $hot hold mnhr2 $&mnhr2"
  let mnhr3_id = @m.x1.xbbics.xmnhr3.msky130_fd_pr__nfet_01v8[id]
  meas tran mnhr3 find mnhr3_id at=0.99u
  echo "device $hot hold mnhr3 $&mnhr3"
end
let pwell_trip_mv = $ptrip
let nwell_trip_mv = $ntrip
let pwref_mv = $pref
print pwell_trip_mv nwell_trip_mv pwref_mv
rusage all
.endc
.end
