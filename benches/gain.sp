* lectia gain changes while awake, sequencer in transistors
.param iin_prog=0 t_release=0.1u
.include $ROOT/cells/lectia.sp
.include $ROOT/build/flow/lectia_seq_routed.sp
.include $ROOT/benches/lectia_env.inc
.include $ROOT/benches/steady_bias.inc
.include $ROOT/benches/input_mirror.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/release.inc

* ---- input: 5 uA, then 12 uA from 3.25 us, where 80 kOhm overloads
* The step is a voltage in amperes so that the record carries the programmed current.
vprog  prog   0      pwl(0 5u 3.25u 5u 3.255u 12u)
gprog  vbench ndio   prog   0      1

* ---- gain: high through sleep and release at 0.1 us, low at 1.3 us, high at 2.3 us, low at 3.7 us
* The reference and the bias stay on through the short sleep, which the ports allow, so that
* the release need not wait 0.5 us for them. The run takes 3 to 6 minutes a corner.
vgains gains  0      pwl(0 {vdd} 1.3u {vdd} 1.3002u 0 2.3u 0 2.3002u {vdd} 3.7u {vdd} 3.7002u 0)
rgain  gains  gain   100

xdut   vdd 0 pd gain clk vref ibias iin out ready lectia
cload  out    0      2p

.options method=gear
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(gain) v(out) v(ready) v(vdd) v(prog)
tran 0.2n 4.7u 0 2n
wrdata gain.dat v(pd) v(gain) v(out) v(ready) v(vdd) v(prog)
.endc
.end
