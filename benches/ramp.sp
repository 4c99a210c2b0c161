* lectia supply ramp in sleep, release, and a pd pulse during the count
.param iin_prog=12.5u t_ramp=10u t_release=10.7u t_lead=0.5u t_pulse=11.2u t_width=100n
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/build/seq/lectia_seq_gates.sp
.include $ROOT/benches/switched_bias.inc
.include $ROOT/benches/input_mirror.inc
.include $ROOT/benches/gain_pin.inc

* ---- supplies ramped from 0 V
vdd    vdd    0      pwl(0 0 {t_ramp} {vdd})
vbench vbench 0      pwl(0 0 {t_ramp} {vdd})

* ---- clock from the start, its swing following the supply
vclku  clku   0      pulse(0 1 5n 200p 200p 9.8n 20n)
bclks  clks   0      v = v(vbench)*v(clku)
rclk   clks   clk    100

* ---- pd high through the ramp, released, pulsed 0.5 us into the count, released again
* pd rides on the ramp itself, so it never stands above the macro's supply.
vpds   pds    0      pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release+200p} 0
+                        {t_pulse} 0 {t_pulse+200p} {vdd}
+                        {t_pulse+t_width} {vdd} {t_pulse+t_width+200p} 0)
rpd    pds    pd     100

xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia
cload  out    0      2p

* reltol 1e-4: the default stopped on a too-small timestep at slow_1p08V_m40C, 0.17 us into the count
.options method=gear reltol=1e-4
.control
* KLU runs this deck faster than the sparse solver, with the same figures
option klu
set wr_singlescale
set wr_vecnames
save v(pd) v(out) v(ready) v(vdd)
tran 0.2n 12.6u 0 1n
wrdata ramp.dat v(pd) v(out) v(ready) v(vdd)
.endc
.end
