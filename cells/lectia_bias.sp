* ------------------------------------------------------------------------
* lectia_bias.sp  gated bias mirror giving vbp
* ------------------------------------------------------------------------
.subckt lectia_bias vdd vss ibias pdi pdb vbp
* diode at the 10 uA input, i_f 25 for a V_GS near 0.45 V; stays connected in sleep
xmn0  ibias ibias vss vss sg13_lv_nmos w=4u  l=2u    ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u

* ---- gate switch
xsw1  nbm  pdb  ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xsw2  nbm  pdi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u

* ---- mirror to the PMOS diode
xmn1  vbp  nbm  vss  vss  sg13_lv_nmos w=4u  l=2u    ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
* PMOS bias unit: 10 uA in 11.2/0.7, copied by M5, M7, M8 and M9 at the same length
xmp0  vbp  vbp  vdd  vdd  sg13_lv_pmos w=11.2u l=0.7u ng=2 as=3.81p ad=2.13p ps=12.6u pd=0.76u
xsw3  vbp  pdb  vdd  vdd  sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

.ends lectia_bias
