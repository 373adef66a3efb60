* pulse-bench view of gw_array: row 8 whole, column 1 as transistors, every other cell as its junctions
* the hit cell is row 8, column 1, in a span centre, where the well resistance to the straps is highest
.include gw_row.sp
.include gw_row_load.sp
.subckt gw_slice BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RBL VDD VSS NWTAP PWTAP

* rows, the hit row whole
XR0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 RWL RBL VDD VSS S0PWA0 S0PWA1 S0PWA2 S0PWA3 S0PWR S0NWA0 S0NWA1 S0NWA2 S0NWA3 S0NWR gw_row_load
XR1 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL1 RWL RBL VDD VSS S0PWA0 S0PWA1 S0PWA2 S0PWA3 S0PWR S0NWA0 S0NWA1 S0NWA2 S0NWA3 S0NWR gw_row_load
XR2 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL2 RWL RBL VDD VSS S1PWA0 S1PWA1 S1PWA2 S1PWA3 S1PWR S1NWA0 S1NWA1 S1NWA2 S1NWA3 S1NWR gw_row_load
XR3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL3 RWL RBL VDD VSS S1PWA0 S1PWA1 S1PWA2 S1PWA3 S1PWR S1NWA0 S1NWA1 S1NWA2 S1NWA3 S1NWR gw_row_load
XR4 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL4 VSS RBL VDD VSS S2PWA0 S2PWA1 S2PWA2 S2PWA3 S2PWR S2NWA0 S2NWA1 S2NWA2 S2NWA3 S2NWR gw_row_load
XR5 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL5 VSS RBL VDD VSS S2PWA0 S2PWA1 S2PWA2 S2PWA3 S2PWR S2NWA0 S2NWA1 S2NWA2 S2NWA3 S2NWR gw_row_load
XR6 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL6 VSS RBL VDD VSS S3PWA0 S3PWA1 S3PWA2 S3PWA3 S3PWR S3NWA0 S3NWA1 S3NWA2 S3NWA3 S3NWR gw_row_load
XR7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL7 VSS RBL VDD VSS S3PWA0 S3PWA1 S3PWA2 S3PWA3 S3PWR S3NWA0 S3NWA1 S3NWA2 S3NWA3 S3NWR gw_row_load
XR8 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL8 VSS RBL VDD VSS S4PWA0 S4PWA1 S4PWA2 S4PWA3 S4PWR S4NWA0 S4NWA1 S4NWA2 S4NWA3 S4NWR gw_row
XR9 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL9 VSS RBL VDD VSS S4PWA0 S4PWA1 S4PWA2 S4PWA3 S4PWR S4NWA0 S4NWA1 S4NWA2 S4NWA3 S4NWR gw_row_load
XR10 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL10 VSS RBL VDD VSS S5PWA0 S5PWA1 S5PWA2 S5PWA3 S5PWR S5NWA0 S5NWA1 S5NWA2 S5NWA3 S5NWR gw_row_load
XR11 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL11 VSS RBL VDD VSS S5PWA0 S5PWA1 S5PWA2 S5PWA3 S5PWR S5NWA0 S5NWA1 S5NWA2 S5NWA3 S5NWR gw_row_load
XR12 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL12 VSS RBL VDD VSS S6PWA0 S6PWA1 S6PWA2 S6PWA3 S6PWR S6NWA0 S6NWA1 S6NWA2 S6NWA3 S6NWR gw_row_load
XR13 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL13 VSS RBL VDD VSS S6PWA0 S6PWA1 S6PWA2 S6PWA3 S6PWR S6NWA0 S6NWA1 S6NWA2 S6NWA3 S6NWR gw_row_load
XR14 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL14 VSS RBL VDD VSS S7PWA0 S7PWA1 S7PWA2 S7PWA3 S7PWR S7NWA0 S7NWA1 S7NWA2 S7NWA3 S7NWR gw_row_load
XR15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL15 VSS RBL VDD VSS S7PWA0 S7PWA1 S7PWA2 S7PWA3 S7PWR S7NWA0 S7NWA1 S7NWA2 S7NWA3 S7NWR gw_row_load

* well strips, one for each mirrored row pair
XS0 S0PWA0 S0PWA1 S0PWA2 S0PWA3 S0PWR S0NWA0 S0NWA1 S0NWA2 S0NWA3 S0NWR PWS0 PWS1 PWS2 PWS3 PWS4 NWS0 NWS1 NWS2 NWS3 NWS4 gw_well_strip
XS1 S1PWA0 S1PWA1 S1PWA2 S1PWA3 S1PWR S1NWA0 S1NWA1 S1NWA2 S1NWA3 S1NWR PWS0 PWS1 PWS2 PWS3 PWS4 NWS0 NWS1 NWS2 NWS3 NWS4 gw_well_strip
XS2 S2PWA0 S2PWA1 S2PWA2 S2PWA3 S2PWR S2NWA0 S2NWA1 S2NWA2 S2NWA3 S2NWR PWS0 PWS1 PWS2 PWS3 PWS4 NWS0 NWS1 NWS2 NWS3 NWS4 gw_well_strip
XS3 S3PWA0 S3PWA1 S3PWA2 S3PWA3 S3PWR S3NWA0 S3NWA1 S3NWA2 S3NWA3 S3NWR PWS0 PWS1 PWS2 PWS3 PWS4 NWS0 NWS1 NWS2 NWS3 NWS4 gw_well_strip
XS4 S4PWA0 S4PWA1 S4PWA2 S4PWA3 S4PWR S4NWA0 S4NWA1 S4NWA2 S4NWA3 S4NWR PWS0 PWS1 PWS2 PWS3 PWS4 NWS0 NWS1 NWS2 NWS3 NWS4 gw_well_strip
XS5 S5PWA0 S5PWA1 S5PWA2 S5PWA3 S5PWR S5NWA0 S5NWA1 S5NWA2 S5NWA3 S5NWR PWS0 PWS1 PWS2 PWS3 PWS4 NWS0 NWS1 NWS2 NWS3 NWS4 gw_well_strip
XS6 S6PWA0 S6PWA1 S6PWA2 S6PWA3 S6PWR S6NWA0 S6NWA1 S6NWA2 S6NWA3 S6NWR PWS0 PWS1 PWS2 PWS3 PWS4 NWS0 NWS1 NWS2 NWS3 NWS4 gw_well_strip
XS7 S7PWA0 S7PWA1 S7PWA2 S7PWA3 S7PWR S7NWA0 S7NWA1 S7NWA2 S7NWA3 S7NWR PWS0 PWS1 PWS2 PWS3 PWS4 NWS0 NWS1 NWS2 NWS3 NWS4 gw_well_strip

* strap columns to the taps, 45 um of met1 each
RPT0 PWS0 PWTAP sky130_fd_pr__res_generic_m1 w=0.3 l=45
RPT1 PWS1 PWTAP sky130_fd_pr__res_generic_m1 w=0.3 l=45
RPT2 PWS2 PWTAP sky130_fd_pr__res_generic_m1 w=0.3 l=45
RPT3 PWS3 PWTAP sky130_fd_pr__res_generic_m1 w=0.3 l=45
RPT4 PWS4 PWTAP sky130_fd_pr__res_generic_m1 w=0.3 l=45
RNT0 NWS0 NWTAP sky130_fd_pr__res_generic_m1 w=0.3 l=45
RNT1 NWS1 NWTAP sky130_fd_pr__res_generic_m1 w=0.3 l=45
RNT2 NWS2 NWTAP sky130_fd_pr__res_generic_m1 w=0.3 l=45
RNT3 NWS3 NWTAP sky130_fd_pr__res_generic_m1 w=0.3 l=45
RNT4 NWS4 NWTAP sky130_fd_pr__res_generic_m1 w=0.3 l=45

* deep n-well to substrate, the array's outline of 53.1 x 78.1 um (as in gw_array_load) shared among the
* strap columns; its capacitance at 1.8 V reverse bias from the kit's sw_dnw_sub_cj, because the kit's
* ps2dn diode stops ngspice at -40 C
CDW0 NWS0 VSS {sw_dnw_sub_cj*1e-12*829/1.65+8.1664e-16*sw_func_dnw_sub_cj*52.5/1.34}
CDW1 NWS1 VSS {sw_dnw_sub_cj*1e-12*829/1.65+8.1664e-16*sw_func_dnw_sub_cj*52.5/1.34}
CDW2 NWS2 VSS {sw_dnw_sub_cj*1e-12*829/1.65+8.1664e-16*sw_func_dnw_sub_cj*52.5/1.34}
CDW3 NWS3 VSS {sw_dnw_sub_cj*1e-12*829/1.65+8.1664e-16*sw_func_dnw_sub_cj*52.5/1.34}
CDW4 NWS4 VSS {sw_dnw_sub_cj*1e-12*829/1.65+8.1664e-16*sw_func_dnw_sub_cj*52.5/1.34}

* est. wire loads at 0.17 ff/um: bit lines of 16 drawn cells (72 um), word lines of 17 (40 um), 250 um tap lines;
* the extracted cells of row 8 and column 1 carry their own wiring as well, which this slice leaves in
CBL0 BL0 VSS 12f
CBLB0 BLB0 VSS 12f
CBL1 BL1 VSS 12f
CBLB1 BLB1 VSS 12f
CBL2 BL2 VSS 12f
CBLB2 BLB2 VSS 12f
CBL3 BL3 VSS 12f
CBLB3 BLB3 VSS 12f
CBL4 BL4 VSS 12f
CBLB4 BLB4 VSS 12f
CBL5 BL5 VSS 12f
CBLB5 BLB5 VSS 12f
CBL6 BL6 VSS 12f
CBLB6 BLB6 VSS 12f
CBL7 BL7 VSS 12f
CBLB7 BLB7 VSS 12f
CBL8 BL8 VSS 12f
CBLB8 BLB8 VSS 12f
CBL9 BL9 VSS 12f
CBLB9 BLB9 VSS 12f
CBL10 BL10 VSS 12f
CBLB10 BLB10 VSS 12f
CBL11 BL11 VSS 12f
CBLB11 BLB11 VSS 12f
CBL12 BL12 VSS 12f
CBLB12 BLB12 VSS 12f
CBL13 BL13 VSS 12f
CBLB13 BLB13 VSS 12f
CBL14 BL14 VSS 12f
CBLB14 BLB14 VSS 12f
CBL15 BL15 VSS 12f
CBLB15 BLB15 VSS 12f
CRBL RBL VSS 12f
CWL0 WL0 VSS 7f
CWL1 WL1 VSS 7f
CWL2 WL2 VSS 7f
CWL3 WL3 VSS 7f
CWL4 WL4 VSS 7f
CWL5 WL5 VSS 7f
CWL6 WL6 VSS 7f
CWL7 WL7 VSS 7f
CWL8 WL8 VSS 7f
CWL9 WL9 VSS 7f
CWL10 WL10 VSS 7f
CWL11 WL11 VSS 7f
CWL12 WL12 VSS 7f
CWL13 WL13 VSS 7f
CWL14 WL14 VSS 7f
CWL15 WL15 VSS 7f
CRWL RWL VSS 2f
CPWT PWTAP VSS 40f
CNWT NWTAP VSS 40f
.ends gw_slice
