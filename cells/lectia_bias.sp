* ------------------------------------------------------------------------
* lectia_bias.sp  gated bias mirror giving vbp
* ------------------------------------------------------------------------
.subckt lectia_bias vdd vss nbias pdi pdb vbp
* ---- copy of the test block's reference onto the PMOS diode
* The reference's length, 5 % narrower: its drain sits 0.25 to 0.65 V above the reference's,
* which at equal width copies 3 to 9 % high. Its gate stays on nbias in sleep, since a gate
* switch would share its charge with the reference at release.
xmn1  nb1  nbias vss  vss  sg13_lv_nmos w=22.8u l=12u ng=4 as=6.04p ad=4.33p ps=13.5u pd=1.52u

* ---- drain switch, open in sleep with the drain held
xsw1  vbp  pdb  nb1  vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xsw2  nb1  pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
* In sleep with the bias current off, the reference's diode alone left nbias at 85 mV after
* 10 us at slow_1p08V_m40C. About 130 kOhm pulls it to vss within 2 us.
xhdn  nbias pdi  vss  vss  sg13_lv_nmos w=0.15u l=4u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* PMOS bias unit: 10 uA in 11.2/0.7, copied by M5, M7, M8 and M9 at the same length
xmp0  vbp  vbp  vdd  vdd  sg13_lv_pmos w=11.2u l=0.7u ng=2 as=3.81p ad=2.13p ps=12.6u pd=0.76u
xsw3  vbp  pdb  vdd  vdd  sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
.ends lectia_bias
