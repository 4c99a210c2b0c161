* lectia closed-loop transimpedance response
.param iin_prog=1u
.include $ROOT/cells/lectia.sp
.include $ROOT/build/seq/lectia_seq_gates.sp
.include $ROOT/benches/seq_nodeset.inc
.include $ROOT/benches/lectia_env.inc
.include $ROOT/benches/steady_bias.inc
.include $ROOT/benches/input_mirror.inc

* ---- pins held awake
vpd    pd     0      0
vclk   clk    0      0
xdut   vdd 0 pd clk vref ibias iin out ready lectia
cload  out    0      2p

.control
set wr_singlescale
set wr_vecnames
alter @iprog[acmag] = 1

* ---- against the source current, so the line capacitance counts as a load
foreach level 1u 24u
  alter iprog dc = $level
  ac dec 40 1k 1g
  let zt = mag(v(out)/i(vsrc))
  if $level eq 1u
    wrdata ac_1ua.dat zt
  else
    wrdata ac_24ua.dat zt
  end
end
.endc
.end
