.subckt gw_porhold VDD VSS HOLDP POR

* supply level detector
XR1 VDD SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ divider draws under 1 ua at 1.8 v
XR2 SENSE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=400
XMD DETB SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near vdd = 2 vt, about 1.1 v at tt
* the load is lvt so that detb follows the supply from about 0.4 v; with a standard pmos, md's
* leakage held detb low through a whole 1 ms ramp at ff and 85 c and the delay ran from 0.3 v
XML1 DETB VSS HL VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load, two 10 um devices since the 20 um bin fails at ss and -40 c
XML2 HL VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold delay, charged from i_r so that it runs only once pwref is being set
* two i_r units in series give about 0.4 i_r, so the delay is about twice the settling of
* pwref's 4 pf at every corner
XMC1 DLY HOLDP HC1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 HC1 HOLDP HC2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the lvt sources conduct from 0.3 v of supply, before the detector works, so a standard pmos on
* detb lets the delay start only once the detector has seen the supply high
XMS HC2 DETB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR DLY DETB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC DLY VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* output
XI1 DLY VSS VSS VDD VDD PORI sky130_fd_sc_hd__inv_1
XI2 PORI VSS VSS VDD VDD POR sky130_fd_sc_hd__buf_1
.ends gw_porhold
