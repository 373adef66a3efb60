* 6t bitcell, every nmos in the isolated p-well
.subckt gw_bitcell BL BLB WL VDD VSS VNW VPW

* pass gates, minimum width: 200 ua at vgs 1.8 v (devices.csv idsat 0.476 ma/um)
XPG1 BL WL Q VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26
XPG2 BLB WL QB VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26

* pull-downs, cell ratio 2 for read margin
XPD1 Q QB VSS VPW sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.1764 pd=2.1 ps=2.1
XPD2 QB Q VSS VPW sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.1764 pd=2.1 ps=2.1

* pull-ups, minimum width: 77 ua (idsat 0.183 ma/um) sets the p-well upset current and
* leaves the pass gate 2.6 times stronger for writes
XPU1 Q QB VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26
XPU2 QB Q VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26
.ends gw_bitcell
