* a row of the pulse-bench slice outside the hit row: column 1 as transistors, the other cells as their junctions
.subckt gw_row_load BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL RWL RBL VDD VSS PWA0 PWA1 PWA2 PWA3 PWR NWA0 NWA1 NWA2 NWA3 NWR

* the load cells of each strap span as one instance on the span's first free column, since the
* hit bench holds every bit line at VDD; 225 instances took most of each hit trial's time
XC0 BL0 BLB0 VDD VSS NWA0 PWA0 gw_cell_load cells=3
XC1 BL1 BLB1 WL VDD VSS NWA0 PWA0 gw_bitcell
XC4 BL4 BLB4 VDD VSS NWA1 PWA1 gw_cell_load cells=4
XC8 BL8 BLB8 VDD VSS NWA2 PWA2 gw_cell_load cells=4
XC12 BL12 BLB12 VDD VSS NWA3 PWA3 gw_cell_load cells=4

* replica cell as its junctions, with its missing second bit line on VDD
XR RBL VDD VDD VSS NWR PWR gw_cell_load
.ends gw_row_load
