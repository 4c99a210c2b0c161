* lectia recovery from a 50 uA input overload
.param iin_prog=0 t_step=0.5u t_hold=2u t_edge=5n
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/benches/seq_static.inc
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/steady_bias.inc
.include $ROOT/benches/input_mirror.inc
.include $ROOT/benches/gain_pin.inc

* ---- 12 uA, 50 uA for 2 us, then 12 uA again
* The step is a voltage in amperes so that the record carries the programmed current.
vprog  prog   0      pwl(0 12u {t_step} 12u {t_step+t_edge} 50u
+                        {t_step+t_hold} 50u {t_step+t_hold+t_edge} 12u)
gprog  vbench ndio   prog   0      1

* ---- pins held awake
vpd    pd     0      0
vclk   clk    0      0
xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia
cload  out    0      2p

.options method=gear
.control
* KLU runs this deck faster than the sparse solver, with the same figures
option klu
set wr_singlescale
set wr_vecnames
save v(prog) v(out)
tran 0.2n 5.5u 0 1n
wrdata overload.dat v(prog) v(out)
.endc
.end
