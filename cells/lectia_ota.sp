* ------------------------------------------------------------------------
* lectia_ota.sp  two-stage Miller OTA with replica-biased nulling device
* ------------------------------------------------------------------------
.subckt lectia_ota vdd vss inp inn out vbp pdi pdb

* ---- first stage
* tail is two bias units, 20 uA at i_f 12
xm5   tail vbp  vdd  vdd  sg13_lv_pmos w=16u  l=0.5u ng=4  as=4.24p ad=3.04p ps=10.1u pd=1.52u
* pair at 10 uA and i_f 3: gm/ID 21 sets the first stage's gain against the mirror's short VA;
* 60 um2 each for offset
xm1   mir  inn  tail vdd  sg13_lv_pmos w=60u  l=1u   ng=6  as=14.4p ad=11.4p ps=22.9u pd=2.28u
xm2   n1   inp  tail vdd  sg13_lv_pmos w=60u  l=1u   ng=6  as=14.4p ad=11.4p ps=22.9u pd=2.28u
* mirror at i_f 9, so its V_GS equals V_GS6 and node 1 sits where M6 wants it;
* L = 2 um keeps the mirror pole near 60 MHz
xm3   mir  mir  vss  vss  sg13_lv_nmos w=12u  l=2u   ng=2  as=3.84p ad=2.28p ps=13.4u pd=0.76u
xm4   n1   mir  vss  vss  sg13_lv_nmos w=12u  l=2u   ng=2  as=3.84p ad=2.28p ps=13.4u pd=0.76u

* ---- second stage
* M6 at i_f 7: gm6 near 3.4 mS, and V_GS6 stays under 0.42 V at slow -40 C
xm6   out  n1   vss  vss  sg13_lv_nmos w=80u  l=0.5u ng=16 as=16.7p ad=15.2p ps=16.7u pd=6.08u
* M7 twenty bias units (200 uA) for gm6 and the second pole; i_f 9 for 0.22 V of headroom at slow 125 C
xm7   out  vbp  vdd  vdd  sg13_lv_pmos w=160u l=0.5u ng=40 as=31.6p ad=30.4p ps=23.8u pd=15.2u

* ---- nulling device and its replica
* M8 two bias units (20 uA), one tenth of M7, so the replica runs at M6's density
xm8   rtop vbp  vdd  vdd  sg13_lv_pmos w=16u  l=0.5u ng=4  as=4.24p ad=3.04p ps=10.1u pd=1.52u
* M6r is one tenth of M6 and sits at V_GS6
xm6r  rmid rmid vss  vss  sg13_lv_nmos w=8u   l=0.5u ng=2  as=2.72p ad=1.52p ps=9.36u pd=0.76u
* MB matches M6r, so its V_GS above rmid gives M6d the overdrive of a device at M6's i_f
xmb   rtop rtop rmid vss  sg13_lv_nmos w=8u   l=0.5u ng=2  as=2.72p ad=1.52p ps=9.36u pd=0.76u
* M6d ten MB wide at zero drain current: g = 10 n gm_B = n gm6
xm6d  nz   rtop n1   vss  sg13_lv_nmos w=80u  l=0.5u ng=16 as=16.7p ad=15.2p ps=16.7u pd=6.08u
* Miller capacitor, 1.5 pF for a GBW near 25 MHz; bottom plate on out
xcc   nz   out  cap_cmim w=31.6u l=31.6u

* ---- sleep holds
* vbp is pulled to vdd by the bias block, which turns off M5, M7 and M8
xs1   n1   pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs2   tail pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs3   mir  pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs4   rtop pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs5   rmid pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xs6   nz   pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u

* ---- estimated wire loads
cw1   n1   vss  5f
cw2   nz   vss  5f
cw3   rtop vss  3f
.ends lectia_ota
