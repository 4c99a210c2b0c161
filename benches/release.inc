* ------------------------------------------------------------------------
* release.inc  pd through 100 Ohm with a 200 ps edge
* ------------------------------------------------------------------------
* high from the start, released at t_release
vpds   pds    0      pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
rpd    pds    pd     100
