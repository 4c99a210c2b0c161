* lectia input-referred noise current at the selected gain
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/benches/seq_static.inc
.include $ROOT/benches/gain_pin.inc
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/steady_bias.inc

* ---- noiseless mid-scale current behind the 1 pF line, 12.5 uA or 3.1 uA
isrc   line   0      dc {gain_high > 0.5 ? 3.1u : 12.5u} ac 1
cline  line   0      1p
vmeas  iin    line   0

vpd    pd     0      0
vclk   clk    0      0
xdut   vdd 0 pd gain test clk vref ibias iin out ready lectia
cload  out    0      2p

.options sparse
.control
noise v(out) isrc lin 1 100k 100k 1

* ---- total, and the feedback block's own share, taken by meas.noise from the spectrum plot
* The extracted block renumbers its resistors, so every noise source of xdut.xfb is written.
let zt_ohm = onoise_spectrum/inoise_spectrum
let input_pa = inoise_spectrum*1e12
print input_pa zt_ohm
set filetype=ascii
write noise.raw
.endc
.end
