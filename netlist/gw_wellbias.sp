.subckt gw_wellbias VDD VSS PWREF HOLDP HOLDN HOLDR

* master current, about 4 ua at 1.8 v
XRM0 VDD RM1 VSS sky130_fd_pr__res_high_po w=0.35 l=31 $ about 31k a segment, poly so that i_r follows no threshold
XRM1 RM1 RM2 VSS sky130_fd_pr__res_high_po w=0.35 l=31
XRM2 RM2 RM3 VSS sky130_fd_pr__res_high_po w=0.35 l=31
XRM3 RM3 RM4 VSS sky130_fd_pr__res_high_po w=0.35 l=31
XRM4 RM4 RM5 VSS sky130_fd_pr__res_high_po w=0.35 l=31
XRM5 RM5 RM6 VSS sky130_fd_pr__res_high_po w=0.35 l=31
XRM6 RM6 RM7 VSS sky130_fd_pr__res_high_po w=0.35 l=31
XRM7 RM7 HOLDN VSS sky130_fd_pr__res_high_po w=0.35 l=31
XMND0 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 16 units, one of them sets i_r
XMND1 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND2 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND3 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND4 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND5 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND6 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND7 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND8 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND9 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND10 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND11 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND12 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND13 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND14 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND15 HOLDN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* i_r
XMNS HOLDP HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twice the length for about 1/32 of the master, so that mn2 trips in weak inversion
XMPR HOLDP HOLDP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for headroom at 1.62 v and -40 c; 4 um long, since at 1 x 1 um its mismatch set most of the trip margin's spread
XMPQ PWREF HOLDP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two mpr units, 2 i_r into mnr: the array's junctions draw tens of na from pwref at 85 c, and the larger i_r leaves them a smaller share of the replica's current

* replica of one mp2 unit, its gate two master segments below vdd (about 0.28 v at tt), so that
* the n-well hold follows the lvt pmos over process and temperature
XMPRN HOLDR RM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNRN HOLDR HOLDR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mnr, the replica of mn2 that mpq biases through pwref, sits in gw_bbics beside mn2

* the hit current returns here, so the capacitor holds z_ref near 12k over a 50 ns pulse
XCD PWREF VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends gw_wellbias
