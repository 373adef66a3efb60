* replica bitcell: the storage node is held at '0', so every access pulls BL down with the cell current
.subckt gw_replica_cell BL WL VDD VSS VNW VPW

* read path as in gw_bitcell
XPG BL WL Q VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26
XPD1 Q VDD VSS VPW sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.1764 pd=2.1 ps=2.1
XPU1 Q VDD VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26

* second inverter kept for the well junctions
XPD2 QB Q VSS VPW sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.1764 pd=2.1 ps=2.1
XPU2 QB Q VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26
.ends gw_replica_cell
