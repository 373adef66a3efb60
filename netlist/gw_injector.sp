.subckt gw_injector NWTAP PWTAP INJ_P INJ_N VDD VSS

* p-leg, vdd to the p-well tap
XIP INJ_P VSS VSS VDD VDD INJPB sky130_fd_sc_hd__inv_1
XMP PL INJPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1% of r_inj,p
XRP1 PL P1 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5 $ unit, 18.2k
XRP2 P1 P2 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRP3 P2 P3 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRP4 P3 P4 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XRP5 P4 PWTAP VSS sky130_fd_pr__res_high_po w=0.69 l=37.5

* n-leg, n-well tap to vss
XRN1 NWTAP NL VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
XMN NL INJ_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2% of r_inj,n
.ends gw_injector
