.subckt gw_porhold VDD VSS POR

* supply level detector
XR1 VDD SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ divider draws under 1 ua at 1.8 v
XR2 SENSE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=400
XMD DETB SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near vdd = 2 vt, about 1.1 v at tt
XML1 DETB VSS HL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load, about 0.5 ua, two 10 um devices since the 20 um bin fails at ss and -40 c
XML2 HL VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold delay
XMC1 DLY DETB HC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.5 ua into the mim cap, 300 ns to mid-rail
XMC2 HC DETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR DLY DETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC DLY VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* output
XI1 DLY VSS VSS VDD VDD PORI sky130_fd_sc_hd__inv_1
XI2 PORI VSS VSS VDD VDD POR sky130_fd_sc_hd__buf_1
.ends gw_porhold
