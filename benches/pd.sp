* lectia sleep current and held nodes, sequencer in transistors
.param iin_prog=0 t_release=1
.include $ROOT/cells/lectia.sp
.include $ROOT/build/flow/lectia_seq_routed.sp
.include $ROOT/benches/lectia_env.inc
.include $ROOT/benches/input_mirror.inc
.include $ROOT/benches/gain_pin.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/release.inc

* ---- reference and bias off
rvref  vref   0      1k
ribias ibias  0      10meg

xdut   vdd 0 pd gain clk vref ibias iin out ready lectia
cload  out    0      2p

.options method=gear
.control
set filetype=ascii

* ---- the last two clock cycles of 10 us of sleep are kept
tran 0.1n 10u 9.96u 1n
meas tran supply_a avg i(vdd) from=9.96u to=10u
let supply_ua = -supply_a*1e6
print supply_ua
write pd_nodes.raw
.endc
.end
