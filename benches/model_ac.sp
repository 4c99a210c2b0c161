* lectia closed-loop response for the model fit and comparison
.param iin_prog=1u
.include $ROOT/cells/lectia.sp
.include $ROOT/model/lectia_model.sp
.include $ROOT/build/seq/lectia_seq_gates.sp
.include $ROOT/benches/seq_nodeset.inc
.include $ROOT/benches/lectia_env.inc
.include $ROOT/benches/steady_bias.inc
.include $ROOT/benches/input_mirror.inc

* ---- pins held awake
vpd    pd     0      0
vclk   clk    0      0
xdut   vdd 0 pd clk vref ibias iin out ready {dut}
cload  out    0      2p

.control
set wr_singlescale
set wr_vecnames
alter @iprog[acmag] = 1

* ---- the OTA in place, and the currents at the pin and at the source
foreach level 1u 24u
  alter iprog dc = $level
  ac dec 40 1k 1g
  let outre  = real(v(out))
  let outim  = imag(v(out))
  let refre  = real(v(vref))
  let refim  = imag(v(vref))
  let inre   = real(v(iin))
  let inim   = imag(v(iin))
  let pinre  = real(i(vmeas))
  let pinim  = imag(i(vmeas))
  let srcre  = real(i(vsrc))
  let srcim  = imag(i(vsrc))
  if $level eq 1u
    wrdata ac_1ua.dat outre outim refre refim inre inim pinre pinim srcre srcim
  else
    wrdata ac_24ua.dat outre outim refre refim inre inim pinre pinim srcre srcim
  end
end
.endc
.end
