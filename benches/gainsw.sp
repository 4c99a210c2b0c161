* lectia_gainsw force path drop at both gains, and sense switch leakage into inn
* ------------------------------------------------------------------------
* gainsw.sp  force path drop at both gains, sense switch leakage
* ------------------------------------------------------------------------
.include $ROOT/cells/lectia_gainsw.sp

* One copy of the block for each case. The selected network's end is held at vref, the other
* at out's full-scale level, and the input current is drawn out of iin.
.param vref=0.3 out_full=0.8 full_base=25u full_high=6.25u

* ---- gate drive, 100 Ohm from the corner's supply
vhigh  high   0      {vdd}
vlow   low    0      0

* ---- base gain: g20 high, 25 uA through the force switch
xbase  iin_b  inn_b  x20_b  x80_b  g20_b  g80_b  0  lectia_gainsw
rg20b  high   g20_b  100
rg80b  low    g80_b  100
vx20b  x20_b  0      {vref}
vx80b  x80_b  0      {out_full}
vinnb  inn_b  0      {vref}
iinb   iin_b  0      {full_base}

* ---- second gain: g80 high, 6.25 uA through the switch and the rppd
xhigh  iin_h  inn_h  x20_h  x80_h  g20_h  g80_h  0  lectia_gainsw
rg20h  low    g20_h  100
rg80h  high   g80_h  100
vx20h  x20_h  0      {out_full}
vx80h  x80_h  0      {vref}
vinnh  inn_h  0      {vref}
iinh   iin_h  0      {full_high}

* ---- both gates low: both ends at out's full scale, inn and iin at vref
xoff   iin_o  inn_o  x20_o  x80_o  g20_o  g80_o  0  lectia_gainsw
rg20o  low    g20_o  100
rg80o  low    g80_o  100
vx20o  x20_o  0      {out_full}
vx80o  x80_o  0      {out_full}
vinno  inn_o  0      {vref}
viino  iin_o  0      {vref}

.control
op
let force_drop_mv = (v(x20_b) - v(iin_b))*1000
let force_drop_high_gain_mv = (v(x80_h) - v(iin_h))*1000
* Positive where the off channels give inn more than its junctions take to vss.
let sense_leak_pa = i(vinno)*1e12
print force_drop_mv force_drop_high_gain_mv sense_leak_pa
.endc
.end
