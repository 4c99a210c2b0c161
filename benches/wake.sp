* lectia wake-up from sleep at 1 uA and 24 uA
.param iin_prog=1u t_release=1u t_lead=0.5u
.include $ROOT/cells/lectia.sp
.include $ROOT/sim/lectia_seq_cosim.sp
.include $ROOT/benches/lectia_env.inc
.include $ROOT/benches/switched_bias.inc
.include $ROOT/benches/input_mirror.inc
.include $ROOT/benches/pins.inc

xdut   vdd 0 pd clk vref ibias iin out ready lectia
cload  out    0      2p

.options method=gear
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(out) v(ready) v(vdd)
foreach level 1u 24u
  alter iprog dc = $level
  tran 0.2n 3.4u 0 1n
  if $level eq 1u
    wrdata wake_1ua.dat v(pd) v(out) v(ready) v(vdd)
  else
    wrdata wake_24ua.dat v(pd) v(out) v(ready) v(vdd)
  end
end
.endc
.end
