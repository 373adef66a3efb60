* gw_bitcell read butterfly with the wells biased through gw_bbics at code 8
.include netlist/gw_array_load.sp

VDD vdd 0 {vdd}
VSS vss 0 0

* read condition, word line high and both bit lines at vdd
RBL bl vdd 100
RBLB blb vdd 100
RWL wl vdd 100

X1 bl blb wl vdd vss nwtap pwtap gw_bitcell

* sensor at code 8, out of reset
RT0 t0 vss 1k
RT1 t1 vss 1k
RT2 t2 vss 1k
RT3 t3 vdd 1k
RRST rst vss 1k
RPOR por vss 1k
RAI ain vss 1k
XB vdd vss pwref holdp holdn holdr gw_wellbias
XS nwtap pwtap pwref holdp holdn holdr t0 t1 t2 t3 rst por ain flag alarm vdd vss gw_bbics
XLF flag vss vss vdd vdd flag_load sky130_fd_sc_hd__inv_1
XLA alarm vss vss vdd vdd alarm_load sky130_fd_sc_hd__inv_1

* well loads: the array's junctions less the cell above and its well junctions, from the drawn cell
XARRAY vdd vss nwtap pwtap gw_array_load bitcells=255

* seevinck fixture: u is the rotated axis, each half-cell is forced in turn
* through a resistor switched between 1 mohm and 1 tohm
VU u 0 0
BQ fq 0 v = v(x1.qb) + 1.41421356*v(u)
BQB fqb 0 v = v(x1.q) - 1.41421356*v(u)
RFQ fq x1.q 1e12
RFQB fqb x1.qb 1e12

.control
save v(x1.q) v(x1.qb) v(u) v(vdd)
op
let umax = v(vdd) / 1.41421356
set ustop = $&umax
set ustart = -$&umax

alter rfq = 1e-3
alter rfqb = 1e12
dc vu $ustart $ustop 10m
let va = (v(x1.q) + v(x1.qb)) / 1.41421356
let ua = v(u)
set plot_a = $curplot

alter rfq = 1e12
alter rfqb = 1e-3
dc vu $ustart $ustop 10m
let vb = (v(x1.q) + v(x1.qb)) / 1.41421356

* lobes on either side of u = 0, diagonal over root 2 is the square's side
let gap = {$plot_a}.va - vb
let right_gap = -gap * (v(u) gt 0)
let left_gap = gap * (v(u) lt 0)
let lobe_right = vecmax(right_gap) / 1.41421356
let lobe_left = vecmax(left_gap) / 1.41421356
let read_snm_mv = 1000 * lobe_right
if lobe_left lt lobe_right
  let read_snm_mv = 1000 * lobe_left
end
let lobe_right_mv = 1000 * lobe_right
let lobe_left_mv = 1000 * lobe_left
print read_snm_mv lobe_right_mv lobe_left_mv
rusage all
.endc
.end
