* lectia whole circuit through a telemetry burst
.param iin_prog=0 t_release=1u t_lead=0.5u
.include $ROOT/cells/lectia.sp
.include $ROOT/sim/lectia_seq_cosim.sp
.include $ROOT/benches/lectia_env.inc
.include $ROOT/benches/switched_bias.inc
.include $ROOT/benches/input_mirror.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/release.inc

* ---- burst: 3, 24, 1 and 15 uA, each judged at its end
iburst vbench ndio   pwl(0 3u 2.5u 3u 2.51u 24u 3.5u 24u 3.51u 1u 4.5u 1u 4.51u 15u)

* ---- full scale at the corner, 25 uA through a bench feedback block
vfsref fsref  0      0.3
xfs    fsn    fsref  0      lectia_feedback
ifs    0      fsn    25u

xdut   vdd 0 pd clk vref ibias iin out ready lectia
cload  out    0      2p

.options method=gear
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(out) v(ready) v(copy) v(fsn) v(vdd)
tran 0.2n 5.5u 0 1n
wrdata burst.dat v(out) v(ready) v(copy) v(pd)

let diff = v(out) - v(copy)
meas tran fs_end find v(fsn) at=2.4u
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
