* 6t bitcell, every nmos in the isolated p-well
* junctions as drawn (tools/draw_cell.py): each shared diffusion split between its two devices
.subckt gw_bitcell BL BLB WL VDD VSS VNW VPW

* pass gates: 0.84 um holds the write trip near 0.38 v at fs_hot against the 1.4 um pull-up
XPG1 BL WL Q VPW sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2226 as=0.189 pd=2.21 ps=1.585
XPG2 BLB WL QB VPW sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2226 as=0.189 pd=2.21 ps=1.585

* pull-downs: cell ratio 1.5, because every micron of n+ adds to the p-well's capacitance
XPD1 Q QB VSS VPW sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.1764 pd=1.585 ps=1.54
XPD2 QB Q VSS VPW sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.1764 pd=1.585 ps=1.54

* pull-ups: they hold the '1' node against a p-well hit and sit in the n-well, so they are
* widened most (sizing sweep: 40 ua read upset at sf_cold against 12 ua at 0.42 um)
XPU1 Q QB VDD VNW sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.371 as=0.196 pd=3.33 ps=1.68
XPU2 QB Q VDD VNW sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.371 as=0.196 pd=3.33 ps=1.68
.ends gw_bitcell
