.include gw_array.sp
.include gw_sensor.sp
.subckt gw_macro CLK A0 A1 A2 A3 A4 A5 WE D0 D1 D2 D3 RST TRIM0 TRIM1 TRIM2 TRIM3 INJ_P INJ_N ALARM_IN Q0 Q1 Q2 Q3 FLAG ALARM VDD VSS

* array and sensor, the well taps reach nothing else
XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RBL VDD VSS NWTAP PWTAP gw_array
XSENSOR NWTAP PWTAP TRIM0 TRIM1 TRIM2 TRIM3 RST INJ_P INJ_N ALARM_IN FLAG ALARM VDD VSS gw_sensor

* control and row decoder
XCTRL CLK A0 A1 A2 A3 A4 A5 WE D0 D1 D2 D3 RBL SENSE0 SENSE1 SENSE2 SENSE3 SENSEB0 SENSEB1 SENSEB2 SENSEB3
+ PCHB WLEN SAE WEN SELB0 SELB1 SELB2 SELB3 WSEL0 WSEL1 WSEL2 WSEL3 WCOL0 WCOL1 WCOL2 WCOL3 RWL ROW0 ROW1 ROW2 ROW3 DATA0 DATA1 DATA2 DATA3 Q0 Q1 Q2 Q3 VDD VSS gw_ctrl
XROWDEC ROW0 ROW1 ROW2 ROW3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS gw_rowdec

* bit-line precharge, and the replica bit line's own
XPRE0 PCHB BL0 BLB0 VDD VSS gw_precharge
XPRE1 PCHB BL1 BLB1 VDD VSS gw_precharge
XPRE2 PCHB BL2 BLB2 VDD VSS gw_precharge
XPRE3 PCHB BL3 BLB3 VDD VSS gw_precharge
XPRE4 PCHB BL4 BLB4 VDD VSS gw_precharge
XPRE5 PCHB BL5 BLB5 VDD VSS gw_precharge
XPRE6 PCHB BL6 BLB6 VDD VSS gw_precharge
XPRE7 PCHB BL7 BLB7 VDD VSS gw_precharge
XPRE8 PCHB BL8 BLB8 VDD VSS gw_precharge
XPRE9 PCHB BL9 BLB9 VDD VSS gw_precharge
XPRE10 PCHB BL10 BLB10 VDD VSS gw_precharge
XPRE11 PCHB BL11 BLB11 VDD VSS gw_precharge
XPRE12 PCHB BL12 BLB12 VDD VSS gw_precharge
XPRE13 PCHB BL13 BLB13 VDD VSS gw_precharge
XPRE14 PCHB BL14 BLB14 VDD VSS gw_precharge
XPRE15 PCHB BL15 BLB15 VDD VSS gw_precharge
XPRER PCHB RBL RBL VDD VSS gw_precharge

* data bit 0: columns 0 to 3
XMUX0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SELB0 SELB1 SELB2 SELB3 WSEL0 WSEL1 WSEL2 WSEL3 WCOL0 WCOL1 WCOL2 WCOL3 DL0 DLB0 VDD VSS gw_colmux
XPDL0 PCHB DL0 DLB0 VDD VSS gw_precharge
XWD0 DATA0 WEN DL0 DLB0 VDD VSS gw_write_driver
XSA0 DL0 DLB0 SAE SENSE0 SENSEB0 VDD VSS gw_sense_amp

* data bit 1: columns 4 to 7
XMUX1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 SELB0 SELB1 SELB2 SELB3 WSEL0 WSEL1 WSEL2 WSEL3 WCOL0 WCOL1 WCOL2 WCOL3 DL1 DLB1 VDD VSS gw_colmux
XPDL1 PCHB DL1 DLB1 VDD VSS gw_precharge
XWD1 DATA1 WEN DL1 DLB1 VDD VSS gw_write_driver
XSA1 DL1 DLB1 SAE SENSE1 SENSEB1 VDD VSS gw_sense_amp

* data bit 2: columns 8 to 11
XMUX2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 SELB0 SELB1 SELB2 SELB3 WSEL0 WSEL1 WSEL2 WSEL3 WCOL0 WCOL1 WCOL2 WCOL3 DL2 DLB2 VDD VSS gw_colmux
XPDL2 PCHB DL2 DLB2 VDD VSS gw_precharge
XWD2 DATA2 WEN DL2 DLB2 VDD VSS gw_write_driver
XSA2 DL2 DLB2 SAE SENSE2 SENSEB2 VDD VSS gw_sense_amp

* data bit 3: columns 12 to 15
XMUX3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 SELB0 SELB1 SELB2 SELB3 WSEL0 WSEL1 WSEL2 WSEL3 WCOL0 WCOL1 WCOL2 WCOL3 DL3 DLB3 VDD VSS gw_colmux
XPDL3 PCHB DL3 DLB3 VDD VSS gw_precharge
XWD3 DATA3 WEN DL3 DLB3 VDD VSS gw_write_driver
XSA3 DL3 DLB3 SAE SENSE3 SENSEB3 VDD VSS gw_sense_amp

* est. wire loads at 0.17 ff/um, periphery side only since gw_array holds the wires over the cells
* bit lines through precharge and mux, 10 um
CBL0 BL0 VSS 1.7f
CBLB0 BLB0 VSS 1.7f
CBL1 BL1 VSS 1.7f
CBLB1 BLB1 VSS 1.7f
CBL2 BL2 VSS 1.7f
CBLB2 BLB2 VSS 1.7f
CBL3 BL3 VSS 1.7f
CBLB3 BLB3 VSS 1.7f
CBL4 BL4 VSS 1.7f
CBLB4 BLB4 VSS 1.7f
CBL5 BL5 VSS 1.7f
CBLB5 BLB5 VSS 1.7f
CBL6 BL6 VSS 1.7f
CBLB6 BLB6 VSS 1.7f
CBL7 BL7 VSS 1.7f
CBLB7 BLB7 VSS 1.7f
CBL8 BL8 VSS 1.7f
CBLB8 BLB8 VSS 1.7f
CBL9 BL9 VSS 1.7f
CBLB9 BLB9 VSS 1.7f
CBL10 BL10 VSS 1.7f
CBLB10 BLB10 VSS 1.7f
CBL11 BL11 VSS 1.7f
CBLB11 BLB11 VSS 1.7f
CBL12 BL12 VSS 1.7f
CBLB12 BLB12 VSS 1.7f
CBL13 BL13 VSS 1.7f
CBLB13 BLB13 VSS 1.7f
CBL14 BL14 VSS 1.7f
CBLB14 BLB14 VSS 1.7f
CBL15 BL15 VSS 1.7f
CBLB15 BLB15 VSS 1.7f
CRBL RBL VSS 1.7f
* word lines from driver to array edge, 6 um
CWL0 WL0 VSS 1f
CWL1 WL1 VSS 1f
CWL2 WL2 VSS 1f
CWL3 WL3 VSS 1f
CWL4 WL4 VSS 1f
CWL5 WL5 VSS 1f
CWL6 WL6 VSS 1f
CWL7 WL7 VSS 1f
CWL8 WL8 VSS 1f
CWL9 WL9 VSS 1f
CWL10 WL10 VSS 1f
CWL11 WL11 VSS 1f
CWL12 WL12 VSS 1f
CWL13 WL13 VSS 1f
CWL14 WL14 VSS 1f
CWL15 WL15 VSS 1f
CRWL RWL VSS 1f
* data lines from mux to sense amplifier, 20 um
CDL0 DL0 VSS 3.4f
CDLB0 DLB0 VSS 3.4f
CDL1 DL1 VSS 3.4f
CDLB1 DLB1 VSS 3.4f
CDL2 DL2 VSS 3.4f
CDLB2 DLB2 VSS 3.4f
CDL3 DL3 VSS 3.4f
CDLB3 DLB3 VSS 3.4f
* control lines across the periphery: 50 um for PCHB and each select line, 40 um for WLEN, SAE and WEN
CPCHB PCHB VSS 8.5f
CSELB0 SELB0 VSS 8.5f
CSELB1 SELB1 VSS 8.5f
CSELB2 SELB2 VSS 8.5f
CSELB3 SELB3 VSS 8.5f
CWSEL0 WSEL0 VSS 8.5f
CWSEL1 WSEL1 VSS 8.5f
CWSEL2 WSEL2 VSS 8.5f
CWSEL3 WSEL3 VSS 8.5f
CWCOL0 WCOL0 VSS 8.5f
CWCOL1 WCOL1 VSS 8.5f
CWCOL2 WCOL2 VSS 8.5f
CWCOL3 WCOL3 VSS 8.5f
CWLEN WLEN VSS 6.8f
CSAE SAE VSS 6.8f
CWEN WEN VSS 6.8f
.ends gw_macro
