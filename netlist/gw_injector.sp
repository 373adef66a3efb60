.subckt gw_injector NWTAP PWTAP INJ_P INJ_N VDD VSS

* p-leg, vdd to the p-well tap, 8 units for about 9.3 ua at 1.8 v and tt
XIP INJ_P VSS VSS VDD VDD INJPB sky130_fd_sc_hd__inv_1
XMP PL INJPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 1% of r_inj,p
XRP1 PL P1 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5 $ unit, 18.2k
XRP2 P1 P2 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRP3 P2 P3 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRP4 P3 P4 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRP5 P4 P5 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRP6 P5 P6 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRP7 P6 P7 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRP8 P7 PWTAP VSS sky130_fd_pr__res_high_po w=0.69 l=37.5

* n-leg, n-well tap to vss: three chains of three units in parallel, one unit for about 80 ua; the
* drawn cell's wider pull-ups raised the n-well's detection threshold at code 8 from 70 to 80 ua at tt
* (hit bench probe), and the n-well's reference sets the held code
XRN00 NWTAP NL01 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRN01 NL01 NL02 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRN02 NL02 NL VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRN10 NWTAP NL11 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRN11 NL11 NL12 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRN12 NL12 NL VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRN20 NWTAP NL21 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRN21 NL21 NL22 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRN22 NL22 NL VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XMN NL INJ_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3% of r_inj,n
.ends gw_injector
