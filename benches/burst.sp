* lectia whole circuit through a telemetry burst at the selected gain
.param iin_prog=0 t_release=1u t_lead=0.5u
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/sim/lectia_seq_cosim.sp
.include $ROOT/benches/lectia_env.inc
.include $ROOT/benches/switched_bias.inc
.include $ROOT/benches/input_mirror.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/release.inc
.include $ROOT/benches/gain_pin.inc

* ---- burst: 3, 24, 1 and 15 uA at 20 kOhm, a quarter of each at 80 kOhm, each judged at its end
.param scale={gain_high > 0.5 ? 0.25 : 1}
.csparam high={gain_high}
iburst vbench ndio   pwl(0 {3u*scale} 2.5u {3u*scale} 2.51u {24u*scale} 3.5u {24u*scale}
+                        3.51u {1u*scale} 4.5u {1u*scale} 4.51u {15u*scale})

* ---- full scale at the corner, 25 uA or 6.25 uA through a bench feedback block at each end
vfsref fsref  0      0.3
xfs20  fsn20  fsref  fsn20  0               lectia_feedback
ifs20  0      fsn20  25u
xfs80  fsn80  fsn80  fsref  0               lectia_feedback
ifs80  0      fsn80  6.25u

xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia
cload  out    0      2p

.options method=gear
.control
* KLU runs this deck faster than the sparse solver, with the same figures
option klu
set wr_singlescale
set wr_vecnames
save v(pd) v(out) v(ready) v(copy) v(copy80) v(fsn20) v(fsn80) v(vdd)
tran 0.2n 5.5u 0 1n
let copy_selected = v(copy)*(1 - high) + v(copy80)*high
let fs_selected = v(fsn20)*(1 - high) + v(fsn80)*high
wrdata burst.dat v(out) v(ready) copy_selected v(pd)

let diff = v(out) - copy_selected
meas tran fs_end find fs_selected at=2.4u
let ready_level = v(ready)/v(vdd)
meas tran ready_rise when ready_level=0.5 rise=1
meas tran d1 find diff at=2.49u
meas tran d2 find diff at=3.49u
meas tran d3 find diff at=4.49u
meas tran d4 find diff at=5.49u
let fs_v = fs_end - 0.3
let worst = abs(d1)
if abs(d2) > worst
  let worst = abs(d2)
end
if abs(d3) > worst
  let worst = abs(d3)
end
if abs(d4) > worst
  let worst = abs(d4)
end
let error_pct = 100*worst/fs_v
let ready_lead_us = (2.49u - ready_rise)*1e6
print fs_v ready_lead_us error_pct
.endc
.end
