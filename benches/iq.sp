* lectia active supply current at 24 uA, sequencer in transistors
.param iin_prog=24u t_release=0.2u
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/build/flow/lectia_seq_routed.sp
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/steady_bias.inc
.include $ROOT/benches/input_mirror.inc
.include $ROOT/benches/gain_pin.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/release.inc

xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia
cload  out    0      2p

.options method=gear
.control
* KLU runs this deck faster than the sparse solver, with the same figures
option klu
save v(ready) v(vdd) i(vdd)
tran 0.1n 2.0u 0 1n

* ---- 20 whole clock cycles after ready
let ready_level = v(ready)/v(vdd)
meas tran ready_rise when ready_level=0.5 rise=1
meas tran supply_a avg i(vdd) from=1.6u to=2.0u
let supply_ua = -supply_a*1e6
let ready_us = (ready_rise - 0.2u)*1e6
print ready_us supply_ua
.endc
.end
