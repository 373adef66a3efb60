* replica bitcell: the storage node is held at '0', so every access pulls BL down with the cell current
.subckt gw_replica_cell BL WL VDD VSS VNW VPW

* read path as in gw_bitcell
XPG BL WL Q VPW sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2226 as=0.189 pd=2.21 ps=1.585
XPD1 Q VDD VSS VPW sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.1764 pd=1.585 ps=1.54
XPU1 Q VDD VDD VNW sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.371 as=0.196 pd=3.33 ps=1.68

* second inverter kept for the well junctions; its drain has no pass gate to share
XPD2 QB Q VSS VPW sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3339 as=0.1764 pd=3.05 ps=1.54
XPU2 QB Q VDD VNW sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.371 as=0.196 pd=3.33 ps=1.68
.ends gw_replica_cell
