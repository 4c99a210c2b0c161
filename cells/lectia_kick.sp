* ------------------------------------------------------------------------
* lectia_kick.sp  one-shot pull-down on vbp at release
* ------------------------------------------------------------------------
.subckt lectia_kick vdd vss pdb vbp
* ---- slow fall of the delay node
* long NMOS discharges 0.4 pF in 20 to 70 ns after pdb rises; a longer pulse holds
* vbp under its bias after it has arrived and delays the output's settling
xp1   dly  pdb  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xn1   dly  pdb  vss  vss  sg13_lv_nmos w=0.3u l=6u    ng=1 as=0.1p  ad=0.1p  ps=0.98u pd=0.98u
xc1   dly  vss  cap_cmim w=16u l=16u

* ---- pulse while pdb is high and dly has not yet fallen
xp2   kickb pdb vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xp3   kickb dly vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xn2   kickb pdb mid  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xn3   mid   dly vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xp4   kick kickb vdd vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xn4   kick kickb vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=0.98u pd=0.98u

* ---- pull-down, about 10 uA near the working vbp, doubling the bias current's pull
xn5   vbp  kick vss  vss  sg13_lv_nmos w=0.3u l=4u    ng=1 as=0.1p  ad=0.1p  ps=0.98u pd=0.98u
.ends lectia_kick
