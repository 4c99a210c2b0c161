* lectia model through 100 telemetry periods of 1 ms, one 10 us burst each

* ---- supplies and reference
vdd    vdd    0      {vdd}
vvref  vrefs  0      0.3
rvref  vrefs  vref   1k

* ---- pd low for 10 us in every 1 ms, full-scale input from 200 ns before
vpds   pds    0      pulse({vdd} 0 10u 200p 200p 10u 1m)
rpd    pds    pd     100
iline  line   0      pulse(0 25u 9.8u 10n 10n 10.2u 1m)
rline  line   0      10meg
cline  line   0      1p
vmeas  iin    line   0

* ---- base gain, test current off
vsel   g80    0      0
vt20   t20    0      0
vt80   t80    0      0

nmacro vdd 0 pd vref iin out g80 t20 t80 lectia_fit
cload  out    0      2p

.control
tran 10n 100m 0 1u
meas tran charge integ i(vdd) from=50m to=100m
meas tran first integ i(vdd) from=0 to=1m
let average_ua = -charge/50m*1e6
let first_ua = -first/1m*1e6
print average_ua first_ua
.endc
.end
