* 16 x 16 array with the replica column, the strap columns and the well taps
* the replica cell of row 0 alone is on RWL, so RBL falls about as fast as a bit line: with four replica
* cells, as for the first cell, and then with two, the word line of a write closed 0.45 ns after it
* opened at fs_hot, before the write driver's bit line had flipped the hardened cell
.include gw_row.sp
.subckt gw_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RBL VDD VSS NWTAP PWTAP

* rows
XR0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 RWL RBL VDD VSS S0PWA0 S0PWA1 S0PWA2 S0PWA3 S0PWR S0NWA0 S0NWA1 S0NWA2 S0NWA3 S0NWR gw_row
XR1 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL1 VSS RBL VDD VSS S0PWA0 S0PWA1 S0PWA2 S0PWA3 S0PWR S0NWA0 S0NWA1 S0NWA2 S0NWA3 S0NWR gw_row
XR2 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL2 VSS RBL VDD VSS S1PWA0 S1PWA1 S1PWA2 S1PWA3 S1PWR S1NWA0 S1NWA1 S1NWA2 S1NWA3 S1NWR gw_row
XR3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL3 VSS RBL VDD VSS S1PWA0 S1PWA1 S1PWA2 S1PWA3 S1PWR S1NWA0 S1NWA1 S1NWA2 S1NWA3 S1NWR gw_row
XR4 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL4 VSS RBL VDD VSS S2PWA0 S2PWA1 S2PWA2 S2PWA3 S2PWR S2NWA0 S2NWA1 S2NWA2 S2NWA3 S2NWR gw_row
XR5 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL5 VSS RBL VDD VSS S2PWA0 S2PWA1 S2PWA2 S2PWA3 S2PWR S2NWA0 S2NWA1 S2NWA2 S2NWA3 S2NWR gw_row
XR6 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL6 VSS RBL VDD VSS S3PWA0 S3PWA1 S3PWA2 S3PWA3 S3PWR S3NWA0 S3NWA1 S3NWA2 S3NWA3 S3NWR gw_row
XR7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL7 VSS RBL VDD VSS S3PWA0 S3PWA1 S3PWA2 S3PWA3 S3PWR S3NWA0 S3NWA1 S3NWA2 S3NWA3 S3NWR gw_row
XR8 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL8 VSS RBL VDD VSS S4PWA0 S4PWA1 S4PWA2 S4PWA3 S4PWR S4NWA0 S4NWA1 S4NWA2 S4NWA3 S4NWR gw_row
XR9 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL9 VSS RBL VDD VSS S4PWA0 S4PWA1 S4PWA2 S4PWA3 S4PWR S4NWA0 S4NWA1 S4NWA2 S4NWA3 S4NWR gw_row
XR10 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL10 VSS RBL VDD VSS S5PWA0 S5PWA1 S5PWA2 S5PWA3 S5PWR S5NWA0 S5NWA1 S5NWA2 S5NWA3 S5NWR gw_row
XR11 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL11 VSS RBL VDD VSS S5PWA0 S5PWA1 S5PWA2 S5PWA3 S5PWR S5NWA0 S5NWA1 S5NWA2 S5NWA3 S5NWR gw_row
XR12 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL12 VSS RBL VDD VSS S6PWA0 S6PWA1 S6PWA2 S6PWA3 S6PWR S6NWA0 S6NWA1 S6NWA2 S6NWA3 S6NWR gw_row
XR13 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL13 VSS RBL VDD VSS S6PWA0 S6PWA1 S6PWA2 S6PWA3 S6PWR S6NWA0 S6NWA1 S6NWA2 S6NWA3 S6NWR gw_row
XR14 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL14 VSS RBL VDD VSS S7PWA0 S7PWA1 S7PWA2 S7PWA3 S7PWR S7NWA0 S7NWA1 S7NWA2 S7NWA3 S7NWR gw_row
XR15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL15 VSS RBL VDD VSS S7PWA0 S7PWA1 S7PWA2 S7PWA3 S7PWR S7NWA0 S7NWA1 S7NWA2 S7NWA3 S7NWR gw_row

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

* est. wire loads of the 250 um tap lines; the bit and word lines over the cells are in the drawn cells' extraction
CPWT PWTAP VSS 40f
CNWT NWTAP VSS 40f
.ends gw_array
