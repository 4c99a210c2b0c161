* lectia gain changes while awake, sequencer in transistors
.param iin_prog=0 t_release=0.7u t_lead=0.5u
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/build/flow/lectia_seq_routed.sp
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/switched_bias.inc
.include $ROOT/benches/input_mirror.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/release.inc

* ---- input: 5 uA, then 12 uA from 3.85 us, where 80 kOhm overloads
* The step is a voltage in amperes so that the record carries the programmed current.
vprog  prog   0      pwl(0 5u 3.85u 5u 3.855u 12u)
gprog  vbench ndio   prog   0      1

* ---- gain: high through sleep and release at 0.7 us, low at 1.9 us, high at 2.9 us, low at 4.3 us
vgains gains  0      pwl(0 {vdd} 1.9u {vdd} 1.9002u 0 2.9u 0 2.9002u {vdd} 4.3u {vdd} 4.3002u 0)
rgain  gains  gain   100

* ---- test pin low
rtest  0      test   100

xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia
cload  out    0      2p

.options method=gear
.control
* KLU runs this deck faster than the sparse solver, with the same figures
option klu
set wr_singlescale
set wr_vecnames
save v(pd) v(gain) v(out) v(ready) v(vdd) v(prog) v(xdut.xota.rtop)
tran 0.2n 5.3u 0 1n
wrdata gain.dat v(pd) v(gain) v(out) v(ready) v(vdd) v(prog)

* ---- replica top through the change from 80 to 20 kOhm at 1.9 us
* M6d2's gate joins it from vss, which takes some charge that M8 then refills.
meas tran rtop_before_v find v(xdut.xota.rtop) at=1.89u
meas tran rtop_low_v min v(xdut.xota.rtop) from=1.9u to=2.2u
let rtop_dip_v = rtop_before_v - rtop_low_v
print rtop_before_v rtop_dip_v
.endc
.end
