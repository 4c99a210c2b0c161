* lectia_kick pulse width at release, vbp held by the bias block's PMOS diode
* ------------------------------------------------------------------------
* kick.sp  one-shot width at release into the bias diode
* ------------------------------------------------------------------------
.include $ROOT/cells/lectia_kick.sp

.param t_release=50n edge=200p

* ---- supply and pdb, 100 Ohm from a source rising at release
vdd    vdd    0      {vdd}
vpdb   pdbs   0      pulse(0 {vdd} {t_release} {edge} {edge} 1 2)
rpdb   pdbs   pdb    100

* ---- bias load: the PMOS diode of lectia_bias with 10 uA pulled from it
xmp0   vbp    vbp    vdd    vdd    sg13_lv_pmos w=11.2u l=0.7u ng=2 as=3.81p ad=2.13p ps=12.6u pd=0.76u
ibias  vbp    0      10u

xdut   vdd    0      pdb    vbp    lectia_kick

.options method=gear

.control
save v(vdd) v(pdb) v(vbp) v(xdut.kick)
tran 20p 250n
let half = v(vdd)[0]/2
meas tran t_release when v(pdb)=$&half rise=1
meas tran t_rise when v(xdut.kick)=$&half rise=1
meas tran t_fall when v(xdut.kick)=$&half fall=1
meas tran vbp_rest find v(vbp) at=40n
meas tran vbp_low min v(vbp) from=40n to=250n
* The kick must rise after the release, or the width would be read from a wrong edge.
let pulse_ns = (t_fall - t_rise)*1e9
let rise_delay_ns = (t_rise - t_release)*1e9
let vbp_dip_mv = (vbp_rest - vbp_low)*1000
if rise_delay_ns < 0
  echo "kick rises before release"
  quit 1
end
print pulse_ns rise_delay_ns vbp_dip_mv
.endc
.end
