* lectia input-referred noise current at the selected gain
.include $ROOT/cells/lectia.sp
.include $ROOT/build/seq/lectia_seq_gates.sp
.include $ROOT/benches/seq_nodeset.inc
.include $ROOT/benches/gain_static.inc
.include $ROOT/benches/lectia_env.inc
.include $ROOT/benches/steady_bias.inc

* ---- noiseless mid-scale current behind the 1 pF line, 12.5 uA or 3.1 uA
.csparam high={gain_high}
isrc   line   0      dc {gain_high > 0.5 ? 3.1u : 12.5u} ac 1
cline  line   0      1p
vmeas  iin    line   0

vpd    pd     0      0
vclk   clk    0      0
xdut   vdd 0 pd gain clk vref ibias iin out ready lectia
cload  out    0      2p

.options sparse
.control
noise v(out) isrc lin 1 100k 100k 1

* ---- total, and the selected resistor's own share referred to the input through |zt|
let zt_ohm = onoise_spectrum/inoise_spectrum
let input_pa = inoise_spectrum*1e12
if high > 0.5
  let rf_noise = sqrt(onoise_n.xdut.xfb.xr80a.nr1^2 + onoise_n.xdut.xfb.xr80b.nr1^2
+                     + onoise_n.xdut.xfb.xr80c.nr1^2 + onoise_n.xdut.xfb.xr80d.nr1^2)
else
  let rf_noise = onoise_n.xdut.xfb.xr20.nr1
end
let rf_input_pa = rf_noise/zt_ohm*1e12
print input_pa rf_input_pa zt_ohm
.endc
.end
