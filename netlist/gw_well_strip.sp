* well strips shared by a mirrored row pair: 2 x 16 cells and 2 replica cells, straps every 4 columns
* cell pitch 2.0 um and strip width 2.6 um for the pair; the cells of each strap span share the span's centre node
* the two halves of a span to its straps are one res_iso_pw of twice the width, since all straps meet in metal
* l is the path length less the model's 0.52 um end allowance, because the well runs on without contact heads
* the kit's res_iso_pw is a voltage-dependent behavioural resistor that costs ngspice about 0.2 s an instance in an 80 ns run, so there is one a span
.subckt gw_well_strip PWA0 PWA1 PWA2 PWA3 PWR NWA0 NWA1 NWA2 NWA3 NWR
+ PWS0 PWS1 PWS2 PWS3 PWS4 NWS0 NWS1 NWS2 NWS3 NWS4

* p-well spans, centre to straps
XP0 PWA0 PWS0 NWA0 sky130_fd_pr__res_iso_pw w=5.2 l=3.48
XP1 PWA1 PWS1 NWA1 sky130_fd_pr__res_iso_pw w=5.2 l=3.48
XP2 PWA2 PWS2 NWA2 sky130_fd_pr__res_iso_pw w=5.2 l=3.48
XP3 PWA3 PWS3 NWA3 sky130_fd_pr__res_iso_pw w=5.2 l=3.48
XPR PWR PWS4 NWR sky130_fd_pr__res_iso_pw w=2.6 l=1.48

* n-well spans
RN0 NWA0 NWS0 rnwell w=5.2 l=4.0
RN1 NWA1 NWS1 rnwell w=5.2 l=4.0
RN2 NWA2 NWS2 rnwell w=5.2 l=4.0
RN3 NWA3 NWS3 rnwell w=5.2 l=4.0
RNR NWR NWS4 rnwell w=2.6 l=2.0
.ends gw_well_strip
