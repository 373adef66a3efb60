.subckt gw_bbics NWTAP PWTAP PWREF HOLDP HOLDN HOLDR TRIM0 TRIM1 TRIM2 TRIM3 RST POR ALARM_IN FLAG ALARM VDD VSS

* trim decode, a leg is on when its bit is 0
XIT0 TRIM0 VSS VSS VDD VDD TRIMB0 sky130_fd_sc_hd__inv_1
XIT1 TRIM1 VSS VSS VDD VDD TRIMB1 sky130_fd_sc_hd__inv_1
XIT2 TRIM2 VSS VSS VDD VDD TRIMB2 sky130_fd_sc_hd__inv_1
XIT3 TRIM3 VSS VSS VDD VDD TRIMB3 sky130_fd_sc_hd__inv_1

* p-well legs to pwref: a series chain of 2.5k poly units, the base of 21 units, then legs 3 to 1
* of 4, 2 and 1 units and leg 0 of two units in parallel, each leg shorted by its mn1 switch; half-unit
* steps (about 2%) from 21 to 28.5 units, because the n-well sets the held code (7 to 12 over the
* corners) and the p-well needs 23 to 27 units there, while code 15, which the pattern runs use, stays
* near the first 27 units (at 32 units, under the hit bench's first, shorter search timing, the well had
* not decayed below the trip 40 ns after the p-pulse at ff and the latch set again after the reset)
* poly keeps the gate area off the p-well and tracks the injector's poly over process
XRB0 PWTAP PB1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB1 PB1 PB2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB2 PB2 PB3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB3 PB3 PB4 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB4 PB4 PB5 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB5 PB5 PB6 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB6 PB6 PB7 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB7 PB7 PB8 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB8 PB8 PB9 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB9 PB9 PB10 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB10 PB10 PB11 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB11 PB11 PB12 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB12 PB12 PB13 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB13 PB13 PB14 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB14 PB14 PB15 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB15 PB15 PB16 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB16 PB16 PB17 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB17 PB17 PB18 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB18 PB18 PB19 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB19 PB19 PB20 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRB20 PB20 PL3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL3U0 PL3 P3U1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL3U1 P3U1 P3U2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL3U2 P3U2 P3U3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL3U3 P3U3 PL2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XMN1L3 PL3 TRIMB3 PL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm on
XRL2U0 PL2 P2U1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL2U1 P2U1 PL1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XMN1L2 PL2 TRIMB2 PL1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRL1U0 PL1 PL0 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XMN1L1 PL1 TRIMB1 PL0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRL0A PL0 PWREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.6 $ two units in parallel, half a unit
XRL0B PL0 PWREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XMN1L0 PL0 TRIMB0 PWREF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mp1 n-well bias legs
XMP1B NWTAP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ base leg, 8 units
XMP1L0U0 NWTAP TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1L1U0 NWTAP TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1L1U1 NWTAP TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1L2U0 NWTAP TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1L2U1 NWTAP TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1L2U2 NWTAP TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1L2U3 NWTAP TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1L3U0 NWTAP TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1L3U1 NWTAP TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1L3U2 NWTAP TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1L3U3 NWTAP TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1L3U4 NWTAP TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1L3U5 NWTAP TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1L3U6 NWTAP TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1L3U7 NWTAP TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* triggers, mn2 is eight units of the replica mnr
XMN2 OUTA PWTAP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=4.64 as=5.8 pd=17.16 ps=21.45 $ 8 of mnr's 4 um units in two halves of four fingers; twice the first 16 um, so that it carries the hold about 28 mv lower at 85 c, further below the array's junction knee, and the rest level falls with it (flag 22.7 to 18.5 ns at fs_hot, 18.5 to 19.7 ns at sf_cold from the larger gate, extracted probe)
XMP2A OUTB NWTAP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units of the n-well replica, tripping where their current passes the hold
XMP2B OUTB NWTAP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2C OUTB NWTAP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2D OUTB NWTAP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica of mn2, 96 of its 4 um units at the same current density (2 i_r from mpq over 384 um), so
* that pwref sits where mn2 rests; in this leaf so that the two are drawn common centroid in one row
* (mnr halves outside, mn2 halves inside)
XMNR0 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR1 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR2 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR3 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR4 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR5 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR6 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR7 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR8 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR9 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR10 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR11 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR12 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR13 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR14 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR15 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR16 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR17 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR18 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR19 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR20 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR21 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR22 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR23 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR24 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR25 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR26 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR27 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR28 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR29 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR30 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR31 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR32 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR33 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR34 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR35 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR36 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR37 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR38 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR39 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR40 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR41 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR42 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR43 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR44 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR45 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR46 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR47 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR48 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR49 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR50 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR51 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR52 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR53 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR54 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR55 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR56 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR57 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR58 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR59 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR60 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR61 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR62 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR63 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR64 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR65 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR66 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR67 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR68 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR69 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR70 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR71 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR72 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR73 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR74 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR75 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR76 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR77 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR78 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR79 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR80 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR81 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR82 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR83 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR84 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR85 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR86 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR87 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR88 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR89 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR90 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR91 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR92 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR93 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR94 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR95 PWREF PWREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold currents; outa high and outb low is no alarm
XMPH OUTA HOLDP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 8.8 i_r nominal against mn2's rest share, 2 i_r x 32/384 = i_r/6: a trip margin of 0.10 v at -40 c to 0.154 v at fs_hot, and 20.4 times mn2's rest current at ff_hot and 105 c, where 1.98 v on mn2's drain lifts its rest current (3.8 um gave 18.4, sensor bench, 30 samples); 2 um long, because the drain's share of a longer channel, in triode at rest, slows the first 0.1 v of outa; one finger, since two narrow ones hold more than this device
XMNH OUTB HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one master unit, the floor that keeps the n side fast at ss and -40 c
XMNHR0 OUTB HOLDR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four replica units, as many as mp2 has
XMNHR1 OUTB HOLDR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNHR2 OUTB HOLDR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNHR3 OUTB HOLDR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch feedback
* lvt, so that regeneration starts after about half a volt of swing on the sense node, and 0.5 um
* long, since the 0.35 um lvt pmos leaks tens of na per um at 85 c
XMNA OUTA OUTB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats the n-well hold (up to 8 ua at ff and 85 c) after about 0.4 v of swing

* reset
XRN RST POR VSS VSS VDD VDD RSTB sky130_fd_sc_hd__nor2_1
XRI RSTB VSS VSS VDD VDD RSTI sky130_fd_sc_hd__inv_1
XMP3 OUTA RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 OUTB RSTI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs
* lvt pmos in the flag inverter: the kit inverter's hvt pmos switches only once outa is below 0.6 to 0.7 v at -40 c
XFLP FLAG OUTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the first 1.5 um, so that flag rises after a smaller fall of outa
XFLN FLAG OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 um long, a third as strong, for the same; with the wider pmos 0.45 ns sooner at sf_cold and 0.9 ns at fs_hot (extracted probe); it only clears flag at reset
XAL FLAG ALARM_IN VSS VSS VDD VDD ALARM sky130_fd_sc_hd__or2_1
.ends gw_bbics
