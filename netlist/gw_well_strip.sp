* well strips shared by a mirrored row pair: 2 x 16 cells and 2 replica cells, straps every 4 columns
* cell pitch 2.0 um and strip width 2.6 um for the pair; the cells of each strap span share the span's centre node
* the two halves of a span to its straps are one path of twice the width, since all straps meet in metal
* the p-well is the kit's isolated p-well sheet (sw_pw_rs, res_iso_pw's temperature coefficients) and the
* p-well to deep n-well junction is its zero-bias capacitance per area and sidewall taken at 1.8 V reverse bias;
* the kit's res_iso_pw and diode_pw2dn are not used, because their pw2dn junction stops ngspice on
* "timestep too small" once a hit lifts the p-well
.subckt gw_well_strip PWA0 PWA1 PWA2 PWA3 PWR NWA0 NWA1 NWA2 NWA3 NWR
+ PWS0 PWS1 PWS2 PWS3 PWS4 NWS0 NWS1 NWS2 NWS3 NWS4

* p-well spans, 4 um from centre to strap on each side
RP0 PWA0 PWS0 r={sw_pw_rs*4.0/5.2} tc1=3.531e-3 tc2=7.238e-6
RP1 PWA1 PWS1 r={sw_pw_rs*4.0/5.2} tc1=3.531e-3 tc2=7.238e-6
RP2 PWA2 PWS2 r={sw_pw_rs*4.0/5.2} tc1=3.531e-3 tc2=7.238e-6
RP3 PWA3 PWS3 r={sw_pw_rs*4.0/5.2} tc1=3.531e-3 tc2=7.238e-6
RPR PWR PWS4 r={sw_pw_rs*2.0/2.6} tc1=3.531e-3 tc2=7.238e-6

* p-well to deep n-well, 20.8 um2 and 16 um of sidewall a span
CJ0 PWA0 NWA0 {sw_pw_dnw_cj*1e-12*20.8/1.61+3.743e-16*sw_func_pw_dnw_cj*16/1.41}
CJ1 PWA1 NWA1 {sw_pw_dnw_cj*1e-12*20.8/1.61+3.743e-16*sw_func_pw_dnw_cj*16/1.41}
CJ2 PWA2 NWA2 {sw_pw_dnw_cj*1e-12*20.8/1.61+3.743e-16*sw_func_pw_dnw_cj*16/1.41}
CJ3 PWA3 NWA3 {sw_pw_dnw_cj*1e-12*20.8/1.61+3.743e-16*sw_func_pw_dnw_cj*16/1.41}
CJR PWR NWR {sw_pw_dnw_cj*1e-12*5.2/1.61+3.743e-16*sw_func_pw_dnw_cj*4/1.41}

* n-well spans
RN0 NWA0 NWS0 rnwell w=5.2 l=4.0
RN1 NWA1 NWS1 rnwell w=5.2 l=4.0
RN2 NWA2 NWS2 rnwell w=5.2 l=4.0
RN3 NWA3 NWS3 rnwell w=5.2 l=4.0
RNR NWR NWS4 rnwell w=2.6 l=2.0
.ends gw_well_strip
