* lectia sequencer alone, routed, through sleep and one short burst
* The sequencer takes no bias, so it is released early and its sleep window ends 100 ns before
* release (t_lead is 0). The clock has the wake deck's phase at release, and the burst and tail
* are that deck's.
.param t_release=0.16u t_lead=0 t_burst=0.8u t_tail=0.3u
.include {sequencer}
.include $ROOT/benches/clock.inc
.include $ROOT/benches/gain_pin.inc

* ---- supply
vdd    vdd    0      {vdd}

* ---- one burst, pd as in the wake deck
vpds   pds    0      pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0
+                        {t_release+t_burst} 0 {t_release+t_burst+200p} {vdd})
rpd    pds    pd     100

xseq   clk pd gain test ready g20 g80 t20 t80 vdd 0 lectia_seq

.options method=gear reltol=3e-4
.control
* KLU runs this deck faster than the sparse solver, with the same figures
option klu
set wr_singlescale
set wr_vecnames
save v(pd) i(vdd)

* The command sets the stop: the end of the tail, or of the active window where only the
* currents are taken.
tran 0.2n {stop} 0 1n
let supply = -i(vdd)
wrdata logic.dat v(pd) supply
.endc
.end
