* a row of the pulse-bench slice outside the hit row: column 1 as transistors, the other cells as their junctions
.subckt gw_row_load BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL RWL RBL VDD VSS PWA0 PWA1 PWA2 PWA3 PWR NWA0 NWA1 NWA2 NWA3 NWR

XC0 BL0 BLB0 VDD VSS NWA0 PWA0 gw_cell_load
XC1 BL1 BLB1 WL VDD VSS NWA0 PWA0 gw_bitcell
XC2 BL2 BLB2 VDD VSS NWA0 PWA0 gw_cell_load
XC3 BL3 BLB3 VDD VSS NWA0 PWA0 gw_cell_load
XC4 BL4 BLB4 VDD VSS NWA1 PWA1 gw_cell_load
XC5 BL5 BLB5 VDD VSS NWA1 PWA1 gw_cell_load
XC6 BL6 BLB6 VDD VSS NWA1 PWA1 gw_cell_load
XC7 BL7 BLB7 VDD VSS NWA1 PWA1 gw_cell_load
XC8 BL8 BLB8 VDD VSS NWA2 PWA2 gw_cell_load
XC9 BL9 BLB9 VDD VSS NWA2 PWA2 gw_cell_load
XC10 BL10 BLB10 VDD VSS NWA2 PWA2 gw_cell_load
XC11 BL11 BLB11 VDD VSS NWA2 PWA2 gw_cell_load
XC12 BL12 BLB12 VDD VSS NWA3 PWA3 gw_cell_load
XC13 BL13 BLB13 VDD VSS NWA3 PWA3 gw_cell_load
XC14 BL14 BLB14 VDD VSS NWA3 PWA3 gw_cell_load
XC15 BL15 BLB15 VDD VSS NWA3 PWA3 gw_cell_load

* replica cell as its junctions, with its missing second bit line on VDD
XR RBL VDD VDD VSS NWR PWR gw_cell_load
.ends gw_row_load
