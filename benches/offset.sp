* lectia output offset at the selected gain, one mismatch sample
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/benches/seq_static.inc
.include $ROOT/benches/gain_pin.inc
.include $ROOT/benches/steady_bias.inc
.include $ROOT/benches/supplies.inc

* ---- no input current, pin loaded by the line only
cline  iin    0      1p
vmeas  iin    nc     0
rnc    nc     0      1g

vpd    pd     0      0
vclk   clk    0      0
xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia
cload  out    0      2p

.control
* KLU: with the default sparse solver, two mismatch samples at slow_1p08V_m40C found no
* operating point, which KLU finds.
option klu
op
let output_mv = (v(out) - v(vref))*1000
print output_mv
.endc
.end
