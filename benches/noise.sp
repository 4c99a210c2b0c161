* lectia input-referred noise current
.include $ROOT/cells/lectia.sp
.include $ROOT/build/seq/lectia_seq_gates.sp
.include $ROOT/benches/seq_nodeset.inc
.include $ROOT/benches/lectia_env.inc
.include $ROOT/benches/steady_bias.inc

* ---- noiseless 12.5 uA behind the 1 pF line
isrc   line   0      dc 12.5u ac 1
cline  line   0      1p
vmeas  iin    line   0

vpd    pd     0      0
vclk   clk    0      0
xdut   vdd 0 pd clk vref ibias iin out ready lectia
cload  out    0      2p

.options sparse
.control
noise v(out) isrc lin 1 100k 100k 1

* ---- total, and Rf's own share referred to the input through |zt|
let zt_ohm = onoise_spectrum/inoise_spectrum
let input_pa = inoise_spectrum*1e12
let rf_input_pa = onoise_n.xdut.xfb.xrf.nr1/zt_ohm*1e12
print input_pa rf_input_pa zt_ohm
.endc
.end
