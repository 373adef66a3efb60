.subckt gw_bbics NWTAP PWTAP PWREF HOLDP HOLDN HOLDR TRIM0 TRIM1 TRIM2 TRIM3 RST POR ALARM_IN FLAG ALARM VDD VSS

* trim decode, a leg is on when its bit is 0
XIT0 TRIM0 VSS VSS VDD VDD TRIMB0 sky130_fd_sc_hd__inv_1
XIT1 TRIM1 VSS VSS VDD VDD TRIMB1 sky130_fd_sc_hd__inv_1
XIT2 TRIM2 VSS VSS VDD VDD TRIMB2 sky130_fd_sc_hd__inv_1
XIT3 TRIM3 VSS VSS VDD VDD TRIMB3 sky130_fd_sc_hd__inv_1

* p-well legs to pwref, a series chain of 2.5k poly units; an on leg is shorted by its mn1 switch
* poly keeps the gate area off the p-well and tracks the injector's poly over process
XRB0 PWTAP PB1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6 $ base, 12 units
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
XRB11 PB11 PL3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL3U0 PL3 P3U1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL3U1 P3U1 P3U2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL3U2 P3U2 P3U3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL3U3 P3U3 P3U4 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL3U4 P3U4 P3U5 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL3U5 P3U5 P3U6 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL3U6 P3U6 P3U7 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL3U7 P3U7 PL2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XMN1L3 PL3 TRIMB3 PL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm on
XRL2U0 PL2 P2U1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL2U1 P2U1 P2U2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL2U2 P2U2 P2U3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL2U3 P2U3 PL1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XMN1L2 PL2 TRIMB2 PL1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRL1U0 PL1 P1U1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XRL1U1 P1U1 PL0 VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
XMN1L1 PL1 TRIMB1 PL0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRL0U0 PL0 PWREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.6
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

* triggers, mn2 is four units of the replica mnr
XMN2 OUTA PWTAP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=2.32 as=4.64 pd=8.58 ps=17.16 $ 4 of mnr's 4 um units, two fingers a drain; rests near 1/30 of the hold current
XMP2A OUTB NWTAP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units of the n-well replica, tripping where their current passes the hold
XMP2B OUTB NWTAP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2C OUTB NWTAP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2D OUTB NWTAP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold currents; outa high and outb low is no alarm
XMPH OUTA HOLDP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.8 l=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ nominally nine i_r against four mnr units, for a trip margin of 0.09 v at -40 c to 0.16 v at 85 c; 2 um long, because the drain's share of a longer channel, in triode at rest, slows the first 0.1 v of outa; one finger, since two narrow ones hold more than this device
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
XFLP FLAG OUTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFLN FLAG OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAL FLAG ALARM_IN VSS VSS VDD VDD ALARM sky130_fd_sc_hd__or2_1
.ends gw_bbics
