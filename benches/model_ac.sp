* lectia closed-loop response at both gains for the model fit and comparison
.param iin_prog=1u
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/model/lectia_model.sp
.include $ROOT/build/seq/lectia_seq_gates.sp
.include $ROOT/benches/seq_nodeset.inc
.include $ROOT/benches/steady_bias.inc
.include $ROOT/benches/input_mirror.inc
.include $ROOT/benches/gain_static.inc

* ---- supplies
* The macro's vdd is measured alone, and the bench's sources take theirs from vbench. The
* resistor copies of the shared environment are left out, since no figure here reads them.
vdd    vdd    0      {vdd}
vbench vbench 0      {vdd}

* ---- pins held awake
vpd    pd     0      0
vclk   clk    0      0
xdut   vdd 0 pd gain test clk vref ibias iin out ready {dut}
cload  out    0      2p

.control
set wr_singlescale
set wr_vecnames

* ---- base gain: the OTA's input, the network's end, the pin, and the currents at the pin and
* the source
alter @iprog[acmag] = 1
foreach level 1u 24u
  alter iprog dc = $level
  ac dec 40 1k 1g
  let outre  = real(v(out))
  let outim  = imag(v(out))
  let refre  = real(v(vref))
  let refim  = imag(v(vref))
  let inre   = real(v({inn}))
  let inim   = imag(v({inn}))
  let endre  = real(v({x20}))
  let endim  = imag(v({x20}))
  let iinre  = real(v(iin))
  let iinim  = imag(v(iin))
  let pinre  = real(i(vmeas))
  let pinim  = imag(i(vmeas))
  let srcre  = real(i(vsrc))
  let srcim  = imag(i(vsrc))
  if $level eq 1u
    wrdata ac_1ua.dat outre outim refre refim inre inim endre endim iinre iinim pinre pinim srcre srcim
  else
    wrdata ac_24ua.dat outre outim refre refim inre inim endre endim iinre iinim pinre pinim srcre srcim
  end
end

* ---- second gain
* The reset reloads the deck with the pin high and the select started high.
alterparam gain_high=1
reset
alter @iprog[acmag] = 1
foreach level 0.25u 3.1u 6u
  alter iprog dc = $level
  ac dec 40 1k 1g
  let outre  = real(v(out))
  let outim  = imag(v(out))
  let refre  = real(v(vref))
  let refim  = imag(v(vref))
  let inre   = real(v({inn}))
  let inim   = imag(v({inn}))
  let endre  = real(v({x80}))
  let endim  = imag(v({x80}))
  let iinre  = real(v(iin))
  let iinim  = imag(v(iin))
  let pinre  = real(i(vmeas))
  let pinim  = imag(i(vmeas))
  let srcre  = real(i(vsrc))
  let srcim  = imag(i(vsrc))
  if $level eq 0.25u
    wrdata ac_high_0p25ua.dat outre outim refre refim inre inim endre endim iinre iinim pinre pinim srcre srcim
  end
  if $level eq 3.1u
    wrdata ac_high_3p1ua.dat outre outim refre refim inre inim endre endim iinre iinim pinre pinim srcre srcim
  end
  if $level eq 6u
    wrdata ac_high_6ua.dat outre outim refre refim inre inim endre endim iinre iinim pinre pinim srcre srcim
  end
end
.endc
.end
