* lectia sleep, wake-up and one short burst for the model fit
.param iin_prog=0 t_release=0.8u t_lead=0.5u t_burst=0.8u t_tail=0.3u
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/model/lectia_model.sp
.include {sequencer}
.include $ROOT/benches/switched_bias.inc
.include $ROOT/benches/input_mirror.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/gain_pin.inc

* ---- supplies
* The macro's vdd is measured alone, and the bench's sources take theirs from vbench. The
* resistor copies of the shared environment are left out, since no figure here reads them.
vdd    vdd    0      {vdd}
vbench vbench 0      {vdd}

* ---- one burst at mid-scale, input current on 200 ns before release
vpds   pds    0      pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0
+                        {t_release+t_burst} 0 {t_release+t_burst+200p} {vdd})
rpd    pds    pd     100
iburst vbench ndio   pwl(0 0 {t_release-200n} 0 {t_release-190n} 12.5u
+                        {t_release+t_burst} 12.5u {t_release+t_burst+10n} 0)

xdut   vdd 0 pd gain test clk vref ibias iin out ready {dut}
cload  out    0      2p

.options method=gear reltol=3e-4
.control
* KLU runs this deck faster than the sparse solver, with the same figures
option klu
set wr_singlescale
set wr_vecnames
save v(pd) v(out) v(ready) v(vdd) v(xdut.g20) v(xdut.g80) v(xdut.t20) v(xdut.t80) i(vdd) i(vmeas)
save i(v.xdut.xseq.vsense_g20) i(v.xdut.xseq.vsense_g80)
save i(v.xdut.xseq.vsense_t20) i(v.xdut.xseq.vsense_t80)

* The command sets the stop: the end of the tail, or of the active window where only the
* currents are taken.
tran 0.2n {stop} 0 1n

* The RTL view draws nothing from vdd. What a high select line sources into its load, which the
* gates would draw from vdd, is counted with the supply.
let select20 = i(v.xdut.xseq.vsense_g20)*(v(xdut.g20) gt v(vdd)/2)
let select80 = i(v.xdut.xseq.vsense_g80)*(v(xdut.g80) gt v(vdd)/2)
let test20 = i(v.xdut.xseq.vsense_t20)*(v(xdut.t20) gt v(vdd)/2)
let test80 = i(v.xdut.xseq.vsense_t80)*(v(xdut.t80) gt v(vdd)/2)
let supply = -i(vdd) + select20 + select80 + test20 + test80
let input = i(vmeas)
wrdata wake.dat v(pd) v(out) v(ready) supply input
.endc
.end
