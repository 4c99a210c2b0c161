* ------------------------------------------------------------------------
* lectia_test.sp  reference mirror and self-test current
* ------------------------------------------------------------------------
.subckt lectia_test vdd vss ibias vref iin t20 t80 pdi nbias vbp
* ---- reference
* Carries the pin's current with its drain held at vref, where the outputs' drains sit on
* iin. At 12 um the copy moves about 0.3 %/V of drain voltage near 0.3 V, and W/L 2 keeps
* the saturation voltage near 0.15 V at 125 C. 288 um2 against the quarter output's 72 um2
* for about 0.65 % of sigma at slow_1p08V_m40C.
xmr   dr    nbias vss  vss  sg13_lv_nmos w=24u  l=12u   ng=4 as=6.36p ad=4.56p ps=14.1u pd=1.52u
* replica of the unit output's switch, always on, so that its drop is in the reference too
xswr  ibias vdd   dr   vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u

* ---- drain regulation
* vref's gate against the pin's drives the mirror gates, and Cc splits the poles of the
* two-stage loop that MR closes, with about 920 um2 of gate on nbias. 0.45 uA of tail and
* 1.35 pF put its unity gain near 1 MHz, below the pin's pole with 1 pF of line on ibias.
xma0  tail  vbp   vdd  vdd  sg13_lv_pmos w=0.5u l=0.7u  ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xma1  mld   ibias tail vdd  sg13_lv_pmos w=3u   l=1u    ng=1 as=1.02p ad=1.02p ps=3.68u pd=3.68u
xma2  nbias vref  tail vdd  sg13_lv_pmos w=3u   l=1u    ng=1 as=1.02p ad=1.02p ps=3.68u pd=3.68u
xma3  mld   mld   vss  vss  sg13_lv_nmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xma4  nbias mld   vss  vss  sg13_lv_nmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xcc   nbias ibias cap_cmim w=30u l=30u
* the tail held at vss in sleep, where the pair's gates fall to vss too
xhdt  tail  pdi   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u

* In sleep the reference is a diode, so a bias current that is on before release
* charges nbias and leaves the supply alone.
xsd   ibias pdi   nbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
* Start-up: with the loop off the pin rises and this pulls the mirror gates up. Awake its
* V_GS is the amplifier's input less the reference's V_GS, near 0.
xst   vdd   ibias nbias vss sg13_lv_nmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u

* ---- outputs, 1 and 1/4 of the reference at its length
xmo1  x1    nbias vss  vss  sg13_lv_nmos w=24u  l=12u   ng=4 as=6.36p ad=4.56p ps=14.1u pd=1.52u
xmo4  x4    nbias vss  vss  sg13_lv_nmos w=6u   l=12u   ng=1 as=2.04p ad=2.04p ps=6.68u pd=6.68u

* ---- steering
* Off, the switch to iin has both ends at 0.3 V or more and leaks picoamps. Its drop at
* the full current, 2 to 4 mV, is the only drain difference left.
xsw1  iin   t20   x1   vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xsv1  vdd   s1    x1   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xhd1  x1    pdi   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xsw4  iin   t80   x4   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xsv4  vdd   s4    x4   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xhd4  x4    pdi   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u

* ---- steering gates, s = nor(t, pdi)
xpa1  sa1   t20   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xpb1  s1    pdi   sa1  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xna1  s1    t20   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xnb1  s1    pdi   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xpa4  sa4   t80   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xpb4  s4    pdi   sa4  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xna4  s4    t80   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xnb4  s4    pdi   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
.ends lectia_test
