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
let pair_input_pa = sqrt(onoise_n.xdut.xota.xm1.nsg13_lv_pmos^2 + onoise_n.xdut.xota.xm2.nsg13_lv_pmos^2)/zt_ohm*1e12
let mirror_input_pa = sqrt(onoise_n.xdut.xota.xm3.nsg13_lv_nmos^2 + onoise_n.xdut.xota.xm4.nsg13_lv_nmos^2)/zt_ohm*1e12
print input_pa rf_input_pa pair_input_pa mirror_input_pa zt_ohm
.endc
.end
