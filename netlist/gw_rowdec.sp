.subckt gw_rowdec A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
XI0 A0 VSS VSS VDD VDD A0B sky130_fd_sc_hd__inv_1
XI1 A1 VSS VSS VDD VDD A1B sky130_fd_sc_hd__inv_1
XI2 A2 VSS VSS VDD VDD A2B sky130_fd_sc_hd__inv_1
XI3 A3 VSS VSS VDD VDD A3B sky130_fd_sc_hd__inv_1

* predecode, one-hot on A1:A0 and on A3:A2
XPL0 A0 A1 VSS VSS VDD VDD PL0 sky130_fd_sc_hd__nor2_2
XPL1 A0B A1 VSS VSS VDD VDD PL1 sky130_fd_sc_hd__nor2_2
XPL2 A0 A1B VSS VSS VDD VDD PL2 sky130_fd_sc_hd__nor2_2
XPL3 A0B A1B VSS VSS VDD VDD PL3 sky130_fd_sc_hd__nor2_2
XPH0 A2 A3 VSS VSS VDD VDD PH0 sky130_fd_sc_hd__nor2_2
XPH1 A2B A3 VSS VSS VDD VDD PH1 sky130_fd_sc_hd__nor2_2
XPH2 A2 A3B VSS VSS VDD VDD PH2 sky130_fd_sc_hd__nor2_2
XPH3 A2B A3B VSS VSS VDD VDD PH3 sky130_fd_sc_hd__nor2_2

* word-line drivers
* the drivers pull up as an inv_4 and down through one narrow nfet (gw_wl_driver below): only the
* rise sets the access, while each fall couples the row's pass gates and word-line wiring into the
* p-well at the span centres of its row
XN0 PL0 PH0 WLEN VSS VSS VDD VDD WLB0 sky130_fd_sc_hd__nand3_2
XD0 WLB0 WL0 VDD VSS gw_wl_driver
XN1 PL1 PH0 WLEN VSS VSS VDD VDD WLB1 sky130_fd_sc_hd__nand3_2
XD1 WLB1 WL1 VDD VSS gw_wl_driver
XN2 PL2 PH0 WLEN VSS VSS VDD VDD WLB2 sky130_fd_sc_hd__nand3_2
XD2 WLB2 WL2 VDD VSS gw_wl_driver
XN3 PL3 PH0 WLEN VSS VSS VDD VDD WLB3 sky130_fd_sc_hd__nand3_2
XD3 WLB3 WL3 VDD VSS gw_wl_driver
XN4 PL0 PH1 WLEN VSS VSS VDD VDD WLB4 sky130_fd_sc_hd__nand3_2
XD4 WLB4 WL4 VDD VSS gw_wl_driver
XN5 PL1 PH1 WLEN VSS VSS VDD VDD WLB5 sky130_fd_sc_hd__nand3_2
XD5 WLB5 WL5 VDD VSS gw_wl_driver
XN6 PL2 PH1 WLEN VSS VSS VDD VDD WLB6 sky130_fd_sc_hd__nand3_2
XD6 WLB6 WL6 VDD VSS gw_wl_driver
XN7 PL3 PH1 WLEN VSS VSS VDD VDD WLB7 sky130_fd_sc_hd__nand3_2
XD7 WLB7 WL7 VDD VSS gw_wl_driver
XN8 PL0 PH2 WLEN VSS VSS VDD VDD WLB8 sky130_fd_sc_hd__nand3_2
XD8 WLB8 WL8 VDD VSS gw_wl_driver
XN9 PL1 PH2 WLEN VSS VSS VDD VDD WLB9 sky130_fd_sc_hd__nand3_2
XD9 WLB9 WL9 VDD VSS gw_wl_driver
XN10 PL2 PH2 WLEN VSS VSS VDD VDD WLB10 sky130_fd_sc_hd__nand3_2
XD10 WLB10 WL10 VDD VSS gw_wl_driver
XN11 PL3 PH2 WLEN VSS VSS VDD VDD WLB11 sky130_fd_sc_hd__nand3_2
XD11 WLB11 WL11 VDD VSS gw_wl_driver
XN12 PL0 PH3 WLEN VSS VSS VDD VDD WLB12 sky130_fd_sc_hd__nand3_2
XD12 WLB12 WL12 VDD VSS gw_wl_driver
XN13 PL1 PH3 WLEN VSS VSS VDD VDD WLB13 sky130_fd_sc_hd__nand3_2
XD13 WLB13 WL13 VDD VSS gw_wl_driver
XN14 PL2 PH3 WLEN VSS VSS VDD VDD WLB14 sky130_fd_sc_hd__nand3_2
XD14 WLB14 WL14 VDD VSS gw_wl_driver
XN15 PL3 PH3 WLEN VSS VSS VDD VDD WLB15 sky130_fd_sc_hd__nand3_2
XD15 WLB15 WL15 VDD VSS gw_wl_driver
.ends gw_rowdec

* word-line driver: the pull-up of an inv_4 (four 1 um hvt fingers) and one minimum pull-down
.subckt gw_wl_driver A Y VDD VSS
XP0 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* 0.42 um: about 0.23 mA at ff (devices table, 0.55 mA/um) on the row's 35 fF, a fall of 0.45 ns at
* ff_hot (sixteen-cycle deck, extracted cells, design notes), three times the 0.15 ns in which a span centre recovers; two 0.65 um fingers fell in
* 0.16 ns and pulled the span centres 110 mV down with the cells' substrate wiring on the wells
XN0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends gw_wl_driver
