* lectia self-test current switched on and off while awake, sequencer as RTL
* ------------------------------------------------------------------------
* test_change.sp  settling and ready around changes of the test pin
* ------------------------------------------------------------------------
.param iin_prog=0 t_release=0.4u t_lead=0.2u
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/sim/lectia_seq_cosim.sp
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/switched_bias.inc
.include $ROOT/benches/input_mirror.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/release.inc

* ---- gain pin held, input at 5 uA or 1.25 uA at 80 kOhm
* The input is a voltage in amperes so that the record carries the programmed current.
.param gain_high=0
vgains gains  0      {gain_high*vdd}
rgain  gains  gain   100
vprog  prog   0      {gain_high > 0.5 ? 1.25u : 5u}
gprog  vbench ndio   prog   0      1

* ---- test pin: high at 1.7 us, low at 2.8 us
vtests tests  0      pwl(0 0 1.7u 0 1.7002u {vdd} 2.8u {vdd} 2.8002u 0)
rtest  tests  test   100

xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia
cload  out    0      2p

.options method=gear
.control
option klu
set wr_singlescale
set wr_vecnames
save v(pd) v(test) v(out) v(ready) v(vdd) v(prog)
tran 0.2n 3.9u 0 1n
wrdata test_change.dat v(pd) v(test) v(out) v(ready) v(vdd) v(prog)
.endc
.end
