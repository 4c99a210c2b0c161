* lectia closed-loop transimpedance response at the selected gain
.param iin_prog=1u
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/benches/seq_static.inc
.include $ROOT/benches/gain_pin.inc
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/steady_bias.inc
.include $ROOT/benches/input_mirror.inc

* ---- near zero, mid-scale and near full scale of the selected gain
* 1, 12.5 and 24 uA at 20 kOhm; 0.25, 3.1 and 6 uA at 80 kOhm
.csparam level_low={gain_high > 0.5 ? 0.25u : 1u}
.csparam level_mid={gain_high > 0.5 ? 3.1u : 12.5u}
.csparam level_top={gain_high > 0.5 ? 6u : 24u}

* ---- pins held awake
vpd    pd     0      0
vclk   clk    0      0
xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia
cload  out    0      2p
* coupling from out to the input line outside the macro, none unless a sweep sets it
.param c_out_iin=0
cext   out    iin    {c_out_iin}

.control
set wr_singlescale
set wr_vecnames
alter @iprog[acmag] = 1

* ---- against the source current, so the line capacitance counts as a load
foreach level low mid top
  let current = level_{$level}
  alter iprog dc = $&current
  ac dec 40 1k 1g
  let zt = mag(v(out)/i(vsrc))
  wrdata ac_{$level}.dat zt
end
.endc
.end
