* junctions of one bitcell that is neither in the hit row nor in the hit column
* areas and perimeters are the sums of the gw_bitcell drains and sources, with the cell holding a '0' on Q
.subckt gw_cell_load BL BLB VDD VSS VNW VPW

* n+ in the p-well: pull-down sources, the '0' node, and the '1' node with both pass-gate drains
XDN0 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=0.6174 perim=7.56
XDN1 VPW VDD sky130_fd_pr__diode_pw2nd_05v5 area=0.2646 perim=3.36
XDBL VPW BL sky130_fd_pr__diode_pw2nd_05v5 area=0.0882 perim=1.26
XDBLB VPW BLB sky130_fd_pr__diode_pw2nd_05v5 area=0.0882 perim=1.26

* p+ in the n-well: pull-up sources and the '1' node, and the '0' node
XDP1 VDD VNW sky130_fd_pr__diode_pd2nw_05v5 area=0.2646 perim=3.78
XDP0 VSS VNW sky130_fd_pr__diode_pd2nw_05v5 area=0.0882 perim=1.26
.ends gw_cell_load
