* lectia_pdctl delay from pd to pdi and pdb, both edges, into the sleep holds and the kick
* ------------------------------------------------------------------------
* pdctl.sp  power-down buffer delay into its real gate loads
* ------------------------------------------------------------------------
.include $ROOT/cells/lectia_pdctl.sp

.param t_sleep=5n t_wake=25n edge=200p

* ---- supply and pd, 100 Ohm from a source with 200 ps edges
vdd    vdd    0      {vdd}
vpd    pds    0      pulse(0 {vdd} {t_sleep} {edge} {edge} {t_wake - t_sleep - edge} 1)
rpd    pds    pd     100

xdut   vdd    0      pd     pdi    pdb    lectia_pdctl

* ---- pdi load: the sleep holds
* xs1 to xs12 of lectia_ota, xsw2 of lectia_bias, xm1 of lectia_clamp
xh1    0      pdi    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xh2    0      pdi    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xh3    0      pdi    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xh4    0      pdi    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xh5    0      pdi    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xh6    0      pdi    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xh7    0      pdi    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xh8    0      pdi    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xh9    0      pdi    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xh10   0      pdi    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xh11   0      pdi    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xh12   0      pdi    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xhsw2  0      pdi    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xhm1   0      pdi    0      0      sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* ---- pdb load: the bias block's gate switches and the kick's inputs
* xsw1 and xsw3 of lectia_bias, xp1, xn1, xp2 and xn2 of lectia_kick
xbsw1  0      pdb    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xbsw3  vdd    pdb    vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xkp1   vdd    pdb    vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xkn1   0      pdb    0      0      sg13_lv_nmos w=0.3u l=6u    ng=1 as=0.1p  ad=0.1p  ps=0.98u pd=0.98u
xkp2   vdd    pdb    vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xkn2   0      pdb    0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u

* ---- straps across the macro, rounded up from its extraction (10.2 and 7.4 fF to vss)
cwpdi  pdi    0      12f
cwpdb  pdb    0      10f

.options method=gear

.control
save v(vdd) v(pd) v(pdi) v(pdb)
tran 5p 45n
let half = v(vdd)[0]/2
meas tran pdb_fall_s trig v(pd) val=$&half rise=1 targ v(pdb) val=$&half fall=1
meas tran pdi_rise_s trig v(pd) val=$&half rise=1 targ v(pdi) val=$&half rise=1
meas tran pdb_rise_s trig v(pd) val=$&half fall=1 targ v(pdb) val=$&half rise=1
meas tran pdi_fall_s trig v(pd) val=$&half fall=1 targ v(pdi) val=$&half fall=1
let pdb_fall_ns = pdb_fall_s*1e9
let pdi_rise_ns = pdi_rise_s*1e9
let pdb_rise_ns = pdb_rise_s*1e9
let pdi_fall_ns = pdi_fall_s*1e9
* An output that crosses before pd would be read from the wrong edge.
if pdb_fall_ns < 0 | pdi_rise_ns < 0 | pdb_rise_ns < 0 | pdi_fall_ns < 0
  echo "an output crosses before pd"
  quit 1
end
let delay_ns = max(vecmax(pdb_fall_ns), vecmax(pdi_rise_ns))
let delay_ns = max(delay_ns, vecmax(pdb_rise_ns))
let delay_ns = max(delay_ns, vecmax(pdi_fall_ns))
print pdb_fall_ns pdi_rise_ns pdb_rise_ns pdi_fall_ns delay_ns
.endc
.end
