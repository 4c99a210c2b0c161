* ------------------------------------------------------------------------
* lectia_pdctl.sp  power-down buffer giving both polarities
* ------------------------------------------------------------------------
.subckt lectia_pdctl vdd vss pd pdi pdb
* pdb is high when awake
xn1   pdb  pd   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xp1   pdb  pd   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* pdi follows pd and drives every sleep hold, about 100 fF of gates
xn2   pdi  pdb  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xp2   pdi  pdb  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
.ends lectia_pdctl
