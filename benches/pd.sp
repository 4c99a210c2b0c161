* lectia sleep current and held nodes after a burst, sequencer in transistors
.param iin_prog=0 t_release=0.6u t_sleep=1.8u
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/build/flow/lectia_seq_routed.sp
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/input_mirror.inc
.include $ROOT/benches/gain_pin.inc
.include $ROOT/benches/clock.inc

* ---- one burst at full scale, then 10 us of sleep
* Reference, bias and input are on through the burst and off in sleep. A node that only leaks
* down after the burst is then seen at the end, where a bench that starts asleep finds it at 0 V.
.param full={gain_high > 0.5 ? 6.25u : 25u}
vpds   pds    0      pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0 {t_sleep} 0 {t_sleep+200p} {vdd})
rpd    pds    pd     100
vvref  vrefs  0      pwl(0 0 100n 0.3 {t_sleep+10n} 0.3 {t_sleep+110n} 0)
rvref  vrefs  vref   1k
iibias vbench ibias  pwl(0 0 100n 10u {t_sleep+10n} 10u {t_sleep+110n} 0)
ribias ibias  0      10meg
iburst vbench ndio   pwl(0 0 {t_release-200n} 0 {t_release-190n} {full} {t_sleep} {full} {t_sleep+10n} 0)

xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia
cload  out    0      2p

.options method=gear
.control
* KLU runs this deck faster than the sparse solver, with the same figures
option klu
set filetype=ascii

* ---- the last two clock cycles of sleep are kept
tran 0.1n 11.8u 11.76u 1n
meas tran supply_a avg i(vdd) from=11.76u to=11.8u
let supply_ua = -supply_a*1e6
print supply_ua
write pd_nodes.raw
.endc
.end
