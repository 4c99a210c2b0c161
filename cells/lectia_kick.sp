* ------------------------------------------------------------------------
* lectia_kick.sp  one-shot pull-down on vbp at release
* ------------------------------------------------------------------------
.subckt lectia_kick vdd vss pdb vbp
* ---- slow fall of the delay node
* The delay node discharges 0.4 pF through about 140 kOhm of rppd after pdb rises, about
* 35 to 55 ns to the gate threshold. A long NMOS in its place spread 3.6 times over the
* corners (mobility and overdrive), the resistor and MIM about 1.6 times. A longer pulse
* holds vbp under its bias after it has arrived and delays the output's settling.
xp1   dly  pdb  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
* 18 segments of 15 um, 270 um at 0.5 um wide, folded to fit between the rails
xr1   dly  dlr  vss  rppd w=0.5u l=15u b=17
xn1   dlr  pdb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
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
