* lectia macro through a telemetry burst, whole layout extracted
.param iin_prog=0 t_release=1u t_lead=0.5u
.include $ROOT/build/bench/lectia_feedback_schematic.inc
.include $ROOT/benches/supplies.inc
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

* ---- resistor copies and full scale on the schematic of the feedback block alone
vcref  cref   0      0.3
fcopy  0      copy   vmeas 1
xcopy  copy   cref   copy   0               lectia_feedback_schematic
fcopy8 0      copy80 vmeas 1
xcopy8 copy80 copy80 cref   0               lectia_feedback_schematic
vfsref fsref  0      0.3
xfs20  fsn20  fsref  fsn20  0               lectia_feedback_schematic
ifs20  0      fsn20  25u
xfs80  fsn80  fsn80  fsref  0               lectia_feedback_schematic
ifs80  0      fsn80  6.25u

xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia
cload  out    0      2p

.options method=gear
.control
option klu
set wr_singlescale
set wr_vecnames
save v(pd) v(out) v(ready) v(copy) v(copy80) v(fsn20) v(fsn80) v(vdd)
tran 0.2n 5.5u 0 1n
let copy_selected = v(copy)*(1 - high) + v(copy80)*high
let fs_selected = v(fsn20)*(1 - high) + v(fsn80)*high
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

* ---- clock ripple on out over the last 15 clock periods of two steady steps
meas tran ripple_a pp v(out) from=2.19u to=2.49u
meas tran ripple_b pp v(out) from=5.19u to=5.49u
let ripple_mv = 1000*ripple_a
if ripple_b > ripple_a
  let ripple_mv = 1000*ripple_b
end
print fs_v ready_lead_us error_pct ripple_mv
.endc
.end
