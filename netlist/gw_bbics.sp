.subckt gw_bbics NWTAP PWTAP TRIM0 TRIM1 TRIM2 TRIM3 RST POR ALARM_IN FLAG ALARM VDD VSS

* trim decode, a leg is on when its bit is 0
XIT0 TRIM0 VSS VSS VDD VDD TRIMB0 sky130_fd_sc_hd__inv_1
XIT1 TRIM1 VSS VSS VDD VDD TRIMB1 sky130_fd_sc_hd__inv_1
XIT2 TRIM2 VSS VSS VDD VDD TRIMB2 sky130_fd_sc_hd__inv_1
XIT3 TRIM3 VSS VSS VDD VDD TRIMB3 sky130_fd_sc_hd__inv_1

* mn1 p-well bias legs
XMN1B PWTAP VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ base leg, 8 units of conductance in one device
XMN1L0U0A PWTAP TRIMB0 PL0U0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit leg, about 345k at 0.1 v
XMN1L0U0B PL0U0 TRIMB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L1U0A PWTAP TRIMB1 PL1U0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L1U0B PL1U0 TRIMB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L1U1A PWTAP TRIMB1 PL1U1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L1U1B PL1U1 TRIMB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L2U0A PWTAP TRIMB2 PL2U0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L2U0B PL2U0 TRIMB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L2U1A PWTAP TRIMB2 PL2U1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L2U1B PL2U1 TRIMB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L2U2A PWTAP TRIMB2 PL2U2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L2U2B PL2U2 TRIMB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L2U3A PWTAP TRIMB2 PL2U3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L2U3B PL2U3 TRIMB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U0A PWTAP TRIMB3 PL3U0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U0B PL3U0 TRIMB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U1A PWTAP TRIMB3 PL3U1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U1B PL3U1 TRIMB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U2A PWTAP TRIMB3 PL3U2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U2B PL3U2 TRIMB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U3A PWTAP TRIMB3 PL3U3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U3B PL3U3 TRIMB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U4A PWTAP TRIMB3 PL3U4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U4B PL3U4 TRIMB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U5A PWTAP TRIMB3 PL3U5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U5B PL3U5 TRIMB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U6A PWTAP TRIMB3 PL3U6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U6B PL3U6 TRIMB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U7A PWTAP TRIMB3 PL3U7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1L3U7B PL3U7 TRIMB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* triggers
XMN2 OUTA PWTAP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMP2 OUTB NWTAP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weak latch, outa high and outb low is no alarm
* 20 um devices are split in two, because the kit's 20 um bin has a negative pclm at ss and -40 c
XMPA1 OUTA OUTB HA1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA2 HA1 OUTB HA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA3 HA OUTB HA2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA4 HA2 OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA OUTA OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB1 OUTB OUTA HB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB2 HB OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset
XRN RST POR VSS VSS VDD VDD RSTB sky130_fd_sc_hd__nor2_1
XRI RSTB VSS VSS VDD VDD RSTI sky130_fd_sc_hd__inv_1
XMP3 OUTA RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 OUTB RSTI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs
XFL OUTA VSS VSS VDD VDD FLAG sky130_fd_sc_hd__inv_1
XAL FLAG ALARM_IN VSS VSS VDD VDD ALARM sky130_fd_sc_hd__or2_1
.ends gw_bbics
