* lectia model through one telemetry period with one burst
.param t_release=10u t_burst=10u iin_burst=25u

* ---- supplies and reference
vdd    vdd    0      {vdd}
vvref  vrefs  0      0.3
rvref  vrefs  vref   1k

* ---- one 10 us burst in 1 ms, at full scale
vpds   pds    0      pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0
+                        {t_release+t_burst} 0 {t_release+t_burst+200p} {vdd})
rpd    pds    pd     100
iline  line   0      pwl(0 0 {t_release-200n} 0 {t_release-190n} {iin_burst}
+                        {t_release+t_burst} {iin_burst} {t_release+t_burst+10n} 0)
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
tran 10n 1m 0 100n
meas tran charge integ i(vdd) from=0 to=1m
meas tran burst integ i(vdd) from=10u to=20.5u
let average_ua = -charge/1m*1e6
let burst_ua = -burst/10.5u*1e6
print average_ua burst_ua
.endc
.end
