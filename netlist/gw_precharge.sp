.subckt gw_precharge PCHB BL BLB VDD VSS

* pull-ups
XM1 BL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores 16 ff from 0 v within 1 ns at ss_cold
XM2 BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* equaliser
XM3 BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it only trims the last few mv
.ends gw_precharge
