* bit-line precharge and equaliser, active while PCHB is low
.subckt gw_precharge PCHB BL BLB VDD VSS

* pull-ups: restore a bit line from 0 V in under 1 ns at ss_cold, well inside the low clock phase
XM1 BL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* equaliser, minimum: it only trims the last few mV between the pair
XM3 BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gw_precharge
