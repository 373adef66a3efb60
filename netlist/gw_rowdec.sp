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
* inv_4 drives 32 pass gates and 8 fF of wire with about a 100 ps edge at tt
XN0 PL0 PH0 WLEN VSS VSS VDD VDD WLB0 sky130_fd_sc_hd__nand3_2
XD0 WLB0 VSS VSS VDD VDD WL0 sky130_fd_sc_hd__inv_4
XN1 PL1 PH0 WLEN VSS VSS VDD VDD WLB1 sky130_fd_sc_hd__nand3_2
XD1 WLB1 VSS VSS VDD VDD WL1 sky130_fd_sc_hd__inv_4
XN2 PL2 PH0 WLEN VSS VSS VDD VDD WLB2 sky130_fd_sc_hd__nand3_2
XD2 WLB2 VSS VSS VDD VDD WL2 sky130_fd_sc_hd__inv_4
XN3 PL3 PH0 WLEN VSS VSS VDD VDD WLB3 sky130_fd_sc_hd__nand3_2
XD3 WLB3 VSS VSS VDD VDD WL3 sky130_fd_sc_hd__inv_4
XN4 PL0 PH1 WLEN VSS VSS VDD VDD WLB4 sky130_fd_sc_hd__nand3_2
XD4 WLB4 VSS VSS VDD VDD WL4 sky130_fd_sc_hd__inv_4
XN5 PL1 PH1 WLEN VSS VSS VDD VDD WLB5 sky130_fd_sc_hd__nand3_2
XD5 WLB5 VSS VSS VDD VDD WL5 sky130_fd_sc_hd__inv_4
XN6 PL2 PH1 WLEN VSS VSS VDD VDD WLB6 sky130_fd_sc_hd__nand3_2
XD6 WLB6 VSS VSS VDD VDD WL6 sky130_fd_sc_hd__inv_4
XN7 PL3 PH1 WLEN VSS VSS VDD VDD WLB7 sky130_fd_sc_hd__nand3_2
XD7 WLB7 VSS VSS VDD VDD WL7 sky130_fd_sc_hd__inv_4
XN8 PL0 PH2 WLEN VSS VSS VDD VDD WLB8 sky130_fd_sc_hd__nand3_2
XD8 WLB8 VSS VSS VDD VDD WL8 sky130_fd_sc_hd__inv_4
XN9 PL1 PH2 WLEN VSS VSS VDD VDD WLB9 sky130_fd_sc_hd__nand3_2
XD9 WLB9 VSS VSS VDD VDD WL9 sky130_fd_sc_hd__inv_4
XN10 PL2 PH2 WLEN VSS VSS VDD VDD WLB10 sky130_fd_sc_hd__nand3_2
XD10 WLB10 VSS VSS VDD VDD WL10 sky130_fd_sc_hd__inv_4
XN11 PL3 PH2 WLEN VSS VSS VDD VDD WLB11 sky130_fd_sc_hd__nand3_2
XD11 WLB11 VSS VSS VDD VDD WL11 sky130_fd_sc_hd__inv_4
XN12 PL0 PH3 WLEN VSS VSS VDD VDD WLB12 sky130_fd_sc_hd__nand3_2
XD12 WLB12 VSS VSS VDD VDD WL12 sky130_fd_sc_hd__inv_4
XN13 PL1 PH3 WLEN VSS VSS VDD VDD WLB13 sky130_fd_sc_hd__nand3_2
XD13 WLB13 VSS VSS VDD VDD WL13 sky130_fd_sc_hd__inv_4
XN14 PL2 PH3 WLEN VSS VSS VDD VDD WLB14 sky130_fd_sc_hd__nand3_2
XD14 WLB14 VSS VSS VDD VDD WL14 sky130_fd_sc_hd__inv_4
XN15 PL3 PH3 WLEN VSS VSS VDD VDD WLB15 sky130_fd_sc_hd__nand3_2
XD15 WLB15 VSS VSS VDD VDD WL15 sky130_fd_sc_hd__inv_4
.ends gw_rowdec
