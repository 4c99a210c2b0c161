* lectia_test self-test current against the pin's, and the off switch's leakage
* ------------------------------------------------------------------------
* test.sp  test current error at both ratios and pin voltages, leakage
* ------------------------------------------------------------------------
.include $ROOT/cells/lectia_test.sp
.include $ROOT/cells/lectia_gainsw.sp

* One copy of the block for each case. The output's pin voltage comes from a copy of the gain
* switches carrying 25 uA at 20 kOhm or 6.25 uA at 80 kOhm with their network end at vref.
.param vref=0.3 full_base=25u full_high=6.25u

vdd    vdd    0      {vdd}
vbench vbench 0      {vdd}
vhigh  high   0      {vdd}
vlow   low    0      0
vvref  vref   0      {vref}

* ---- vbp from a copy of the bias block's PMOS unit at 10 uA
xmp0   vbp    vbp    vbench vbench sg13_lv_pmos w=11.2u l=0.7u ng=2 as=3.81p ad=2.13p ps=12.6u pd=0.76u
iunit  vbp    0      10u

* ---- pin voltages at full scale of each gain
xbase  iin_b  inn_b  x20_b  x80_b  high   low    0  lectia_gainsw
vx20b  x20_b  0      {vref}
vx80b  x80_b  0      {vref}
vinnb  inn_b  0      {vref}
iinb   iin_b  0      {full_base}
xhigh  iin_h  inn_h  x20_h  x80_h  low    high   0  lectia_gainsw
vx20h  x20_h  0      {vref}
vx80h  x80_h  0      {vref}
vinnh  inn_h  0      {vref}
iinh   iin_h  0      {full_high}

* ---- one block a case: ratio 1 or 1/4, at the base or the high pin voltage
.subckt testcase pin t20 t80 pdi vbp vref vdd vbench
iibias vbench isrc   10u
ribias isrc   0      10meg
vpin   isrc   ibias  0
eout   drive  0      pin    0      1
vout   drive  iin    0
xdut   vdd 0 ibias vref iin t20 t80 pdi nbias vbp lectia_test
.ends testcase

xone_b  iin_b  high low  low vbp vref vdd vbench testcase
xone_h  iin_h  high low  low vbp vref vdd vbench testcase
xqtr_b  iin_b  low  high low vbp vref vdd vbench testcase
xqtr_h  iin_h  low  high low vbp vref vdd vbench testcase

* ---- both outputs steered away, the output held at vref
xoff    vref   low  low  low vbp vref vdd vbench testcase

.control
op

* ---- copy error of each case, and the worst by magnitude with its sign
let one_base_pct  = (i(v.xone_b.vout)/i(v.xone_b.vpin) - 1)*100
let one_high_pct  = (i(v.xone_h.vout)/i(v.xone_h.vpin) - 1)*100
let quarter_base_pct = (4*i(v.xqtr_b.vout)/i(v.xqtr_b.vpin) - 1)*100
let quarter_high_pct = (4*i(v.xqtr_h.vout)/i(v.xqtr_h.vpin) - 1)*100
let error_pct = one_base_pct
if abs(one_high_pct) > abs(error_pct)
  let error_pct = one_high_pct
end
if abs(quarter_base_pct) > abs(error_pct)
  let error_pct = quarter_base_pct
end
if abs(quarter_high_pct) > abs(error_pct)
  let error_pct = quarter_high_pct
end

* ---- off switches into the held output
let leak_na = abs(i(v.xoff.vout))*1e9
print one_base_pct one_high_pct quarter_base_pct quarter_high_pct error_pct leak_na
.endc
.end
