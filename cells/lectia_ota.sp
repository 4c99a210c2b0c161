* ------------------------------------------------------------------------
* lectia_ota.sp  two-stage Miller OTA with replica-biased nulling device
* ------------------------------------------------------------------------
.subckt lectia_ota vdd vss inp inn out vbp pdi g20 g80

* ---- first stage
* tail is two bias units (20 uA); every PMOS source is at 0.7 um, where M7's Early voltage
* keeps the slope error inside 0.15 % at fast transistors, 1.08 V and 125 C
xm5   tail vbp  vdd  vdd  sg13_lv_pmos w=22.4u l=0.7u ng=4  as=5.94p ad=4.26p ps=13.3u pd=1.52u
* pair at 10 uA and i_f 3: gm/ID 21 sets the first stage's gain against the mirror's short VA;
* 60 um2 each for offset
xm1   mir  inn  tail vdd  sg13_lv_pmos w=60u  l=1u   ng=6  as=14.4p ad=11.4p ps=22.9u pd=2.28u
xm2   n1   inp  tail vdd  sg13_lv_pmos w=60u  l=1u   ng=6  as=14.4p ad=11.4p ps=22.9u pd=2.28u
* mirror at 1 um puts its pole-zero pair above 200 MHz; 5 um brings V_GS3 to V_GS6, which
* holds the systematic offset under 0.3 mV at typical
xm3   mir  mir  vss  vss  sg13_lv_nmos w=5u   l=1u   ng=2  as=1.7p  ad=0.95p ps=6.36u pd=0.76u
xm4   n1   mir  vss  vss  sg13_lv_nmos w=5u   l=1u   ng=2  as=1.7p  ad=0.95p ps=6.36u pd=0.76u

* ---- second stage
* M6 at i_f 7: gm6 near 3.4 mS, and V_GS6 stays under 0.42 V at slow -40 C
xm6   nc   n1   vss  vss  sg13_lv_nmos w=80u  l=0.5u ng=16 as=16.7p ad=15.2p ps=16.7u pd=6.08u
* Cascode Mc, because the LV NMOS at 0.5 um has an Early voltage near 2 V and M6 alone held the
* second stage near 27 dB. At M6's width it keeps out working down to vref at 0 uA.
xmc   out  vcn  nc   vss  sg13_lv_nmos w=80u  l=0.5u ng=16 as=16.7p ad=15.2p ps=16.7u pd=6.08u
* M7 twenty bias units (200 uA) for gm6 and the second pole
xm7   out  vbp  vdd  vdd  sg13_lv_pmos w=224u l=0.7u ng=40 as=44.2p ad=42.6p ps=27u pd=15.2u

* ---- cascode bias
* one bias unit; Mcb at Mc's density, M6b in triode sets M6's V_DS near 0.18 V
xm9   vcn  vbp  vdd  vdd  sg13_lv_pmos w=11.2u l=0.7u ng=2  as=3.81p ad=2.13p ps=12.6u pd=0.76u
xmcb  vcn  vcn  cb   vss  sg13_lv_nmos w=4u   l=0.5u ng=1  as=1.36p ad=1.36p ps=4.68u pd=4.68u
xm6b  cb   vcn  vss  vss  sg13_lv_nmos w=1u   l=1u   ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- nulling device and its replica
* M8 two bias units (20 uA), one tenth of M7, so the replica runs at M6's density
xm8   rtop vbp  vdd  vdd  sg13_lv_pmos w=22.4u l=0.7u ng=4  as=5.94p ad=4.26p ps=13.3u pd=1.52u
* M6r is one tenth of M6 and sits at V_GS6; Mcr gives it M6's drain voltage
xm6r  rcs  rmid vss  vss  sg13_lv_nmos w=8.5u l=0.5u ng=2  as=2.89p ad=1.61p ps=9.7u pd=0.76u
xmcr  rmid vcn  rcs  vss  sg13_lv_nmos w=8.5u l=0.5u ng=2  as=2.89p ad=1.61p ps=9.7u pd=0.76u
* MB matches M6r, so its V_GS above rmid gives M6d the overdrive of a device at M6's i_f
xmb   bd   rtop rmid vss  sg13_lv_nmos w=8.5u l=0.5u ng=2  as=2.89p ad=1.61p ps=9.7u pd=0.76u
* Mbc holds MB's drain at vdd - V_GS when that is below rtop. At slow -40 C MB would sit at
* V_DS = 0.46 V against M6's 0.16 V, and its drain-induced V_T shift put R(M6d) 25 % high.
xmbc  rtop vdd  bd   vss  sg13_lv_nmos w=8.5u l=0.5u ng=2  as=2.89p ad=1.61p ps=9.7u pd=0.76u
* The nulling device is 82.4 um in all at zero drain current, g = n gm6, split by the share of
* Cc that each part serves, 0.442 and 0.558 of it. Each branch then has R_i C_i = R Cc, and the
* two add up to one device with one capacitor.
xm6d1 nz   rtop n1   vss  sg13_lv_nmos w=36.4u l=0.5u ng=7  as=7.70p ad=7.70p ps=8.19u pd=8.19u
xm6d2 nz2  gz2  n1   vss  sg13_lv_nmos w=46u   l=0.5u ng=9  as=9.51p ad=9.51p ps=8.85u pd=8.85u
* Miller capacitor, 1.5 pF in all for a loop crossover near 12 MHz at the base gain; bottom
* plates on out
xcc1  nz   out  cap_cmim w=21u   l=21u
xcc2  nz2  out  cap_cmim w=23.6u l=23.6u

* ---- compensation at the second gain
* The 80 kOhm loop's feedback factor is near 0.22 against 0.53, so Cc2 is taken out there and
* the gain-bandwidth rises 2.3 times. A 0.66 pF Cc1 gave the 80 kOhm loop 0.5 deg more at
* fast_1p32V_125C than an even split. Cc2 leaves by M6d2's gate alone, so no switch stands in
* either branch's zero: Mgp joins the gate to the replica top at the base gain and Mgn holds it
* at vss at the second gain. Neither carries current, and Mgp charges M6d2's gate in a few ns.
xmgp  gz2  g80  rtop vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgn  gz2  g80  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
* At the second gain Cc2 is shorted to out, so it neither loads out nor floats.
xmch  nz2  g80  out  vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The replica sets R n gm6 for M6 near its zero-load current, and the ratio falls about 1.4 %
* for each % that the output current takes from M6. At mid-scale M6 carries 187.5 uA at the base
* gain and 197 uA at the second, so Cc1's branch reads 6 % higher there. Mt adds 7.4 % of M6d1
* at the second gain only, its gate switched like M6d2's; in sleep g20 is high and holds it at
* vss. 7.4 % centres the second gain's ratio between the crossings ff_wcs_1p08V_125C and
* ss_bcs_1p32V_m40C, which 6 % left 0.9 % over its bound.
xmt   nz   gzt  n1   vss  sg13_lv_nmos w=2.7u  l=0.5u ng=1  as=0.92p ad=0.92p ps=6.08u pd=6.08u
xmtp  gzt  g20  rtop vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtn  gzt  g20  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u

* ---- sleep holds
* vbp is pulled to vdd by the bias block, which turns off M5, M7 and M8
xs1   n1   pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs2   tail pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs3   mir  pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs4   rtop pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs5   rmid pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs6   nz   pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs7   vcn  pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs8   nc   pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs9   cb   pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs10  rcs  pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
* The select is the base gain in sleep, so Mgp is on, but it stops near |V_Tp| as the replica
* top falls; xs11 takes M6d2's gate the rest of the way.
xs11  gz2  pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs12  nz2  pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u

.ends lectia_ota
