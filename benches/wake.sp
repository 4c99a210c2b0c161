* lectia wake-up from sleep at the selected gain, released near zero and near full scale
.param iin_prog=0
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/sim/lectia_seq_cosim.sp
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/input_mirror.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/gain_pin.inc

* ---- two sleeps, released at 1 us (1 uA or 0.25 uA) and at 4 us (24 uA or 6 uA)
vpds   pds    0      pwl(0 {vdd} 1u {vdd} 1.0002u 0 3u 0 3.0002u {vdd} 4u {vdd} 4.0002u 0)
rpd    pds    pd     100
.param level_low={gain_high > 0.5 ? 0.25u : 1u}
.param level_top={gain_high > 0.5 ? 6u : 24u}
iwake  vbench ndio   pwl(0 {level_low} 3.2u {level_low} 3.21u {level_top})

* ---- reference and bias off in each sleep, settled 0.5 us before each release
vvref  vrefs  0      pwl(0 0 0.4u 0 0.5u 0.3 3u 0.3 3.01u 0 3.4u 0 3.5u 0.3)
rvref  vrefs  vref   1k
iibias vbench ibias  pwl(0 0 0.4u 0 0.5u 10u 3u 10u 3.01u 0 3.4u 0 3.5u 10u)
ribias ibias  0      10meg

xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia
cload  out    0      2p

.options method=gear
.control
* KLU runs this deck faster than the sparse solver, with the same figures
option klu
set wr_singlescale
set wr_vecnames
save v(pd) v(out) v(ready) v(vdd)
tran 0.2n 6.4u 0 1n

* ---- one record a release, split where pd rises again at 3 us
* linearize makes plot tran2 from tran1, as this deck runs no other analysis
linearize v(pd) v(out) v(ready) v(vdd)
setplot new
let split = 3u/0.2n
let time = tran2.time[0,split]
let pd = tran2.v(pd)[0,split]
let out = tran2.v(out)[0,split]
let ready = tran2.v(ready)[0,split]
let supply = tran2.v(vdd)[0,split]
setscale time
wrdata wake_low.dat pd out ready supply
setplot new
let split = 3u/0.2n
let last = length(tran2.time) - 1
let time = tran2.time[split,last]
let pd = tran2.v(pd)[split,last]
let out = tran2.v(out)[split,last]
let ready = tran2.v(ready)[split,last]
let supply = tran2.v(vdd)[split,last]
setscale time
wrdata wake_top.dat pd out ready supply
.endc
.end
