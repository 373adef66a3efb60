* one array row: 16 bitcells and its replica cell, with the well nodes of its strap spans
.subckt gw_row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL RWL RBL VDD VSS PWA0 PWA1 PWA2 PWA3 PWR NWA0 NWA1 NWA2 NWA3 NWR

XC0 BL0 BLB0 WL VDD VSS NWA0 PWA0 gw_bitcell
XC1 BL1 BLB1 WL VDD VSS NWA0 PWA0 gw_bitcell
XC2 BL2 BLB2 WL VDD VSS NWA0 PWA0 gw_bitcell
XC3 BL3 BLB3 WL VDD VSS NWA0 PWA0 gw_bitcell
XC4 BL4 BLB4 WL VDD VSS NWA1 PWA1 gw_bitcell
XC5 BL5 BLB5 WL VDD VSS NWA1 PWA1 gw_bitcell
XC6 BL6 BLB6 WL VDD VSS NWA1 PWA1 gw_bitcell
XC7 BL7 BLB7 WL VDD VSS NWA1 PWA1 gw_bitcell
XC8 BL8 BLB8 WL VDD VSS NWA2 PWA2 gw_bitcell
XC9 BL9 BLB9 WL VDD VSS NWA2 PWA2 gw_bitcell
XC10 BL10 BLB10 WL VDD VSS NWA2 PWA2 gw_bitcell
XC11 BL11 BLB11 WL VDD VSS NWA2 PWA2 gw_bitcell
XC12 BL12 BLB12 WL VDD VSS NWA3 PWA3 gw_bitcell
XC13 BL13 BLB13 WL VDD VSS NWA3 PWA3 gw_bitcell
XC14 BL14 BLB14 WL VDD VSS NWA3 PWA3 gw_bitcell
XC15 BL15 BLB15 WL VDD VSS NWA3 PWA3 gw_bitcell
XR RBL RWL VDD VSS NWR PWR gw_replica_cell
.ends gw_row
