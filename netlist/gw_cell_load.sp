* junctions of one bitcell that is neither in the hit row nor in the hit column, with the cell holding a '0' on Q
* the junctions are carried by off transistors, because the kit's diode_pw2nd_05v5 puts the forward-bias switch
* of its sidewall capacitance at 0.1 V, where ngspice stops on "timestep too small" in every p-well hit
.subckt gw_cell_load BL BLB VDD VSS VNW VPW

* n+ in the p-well: the '1' node with its pull-down drain, against the sources and the '0' node
XN VDD VSS VSS VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2646 as=0.6174 pd=3.36 ps=7.56

* n+ in the p-well: the two pass-gate drains on the bit lines
XB BL VSS BLB VPW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.0882 pd=1.26 ps=1.26

* p+ in the n-well: the '0' node against the pull-up sources and the '1' node
XP VSS VDD VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.2646 pd=1.26 ps=3.78
.ends gw_cell_load
