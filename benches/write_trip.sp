* gw_bitcell write trip with the wells at the rails, each bit line swept down from vdd against a stored one
.param q_stored = 1

VDD vdd 0 {vdd}
VSS vss 0 0

* word line high, bit lines at vdd until swept
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}

X1 bl blb wl vdd vss vdd vss gw_bitcell

* signoff runs ngspice in hspice compatibility mode, where every dc point is a fresh operating point
* with the nodesets applied again, so a sweep does not follow a held state. the nodeset names the
* stored side at each point instead, and q_stored swaps it between the two sweeps.
.nodeset v(x1.q)={vdd * q_stored} v(x1.qb)={vdd * (1 - q_stored)}

.control
save v(x1.q) v(x1.qb) v(bl) v(blb)
let supply = @vdd[dc]
let half = supply / 2

* q holds the one, bl falls
dc vbl $&supply 0 -1m
meas dc write_trip_bl_v find v(bl) when v(x1.q)=$&half fall=1
set plot_bl = $curplot

* qb holds the one, blb falls
alterparam q_stored = 0
reset
dc vblb $&supply 0 -1m
meas dc write_trip_blb_v find v(blb) when v(x1.qb)=$&half fall=1

* lower of the two sides
let write_trip_bl_v = {$plot_bl}.write_trip_bl_v
let write_trip_v = write_trip_bl_v
if write_trip_blb_v lt write_trip_bl_v
  let write_trip_v = write_trip_blb_v
end
print write_trip_v write_trip_bl_v write_trip_blb_v
rusage all
.endc
.end
