* lectia_bias mirror copy of the 10 uA bias into the PMOS unit under the OTA's PMOS gates
* ------------------------------------------------------------------------
* bias.sp  mirror copy error at vbp, awake
* ------------------------------------------------------------------------
.include $ROOT/cells/lectia_bias.sp
.include $ROOT/cells/lectia_test.sp

* The block's vdd is measured alone, so its current is the PMOS unit's. The OTA's sources take
* theirs from vload, and the bench's from vbench.
vdd    vdd    0      {vdd}
vload  vload  0      {vdd}
vbench vbench 0      {vdd}

* ---- bias input: 10 uA with 10 MOhm across the source, the pin current through 0 V
iibias vbench isrc   10u
ribias isrc   0      10meg
vpin   isrc   ibias  0

* ---- awake: pdi low and pdb high, 100 Ohm from the rails
rpdi   0      pdi    100
rpdb   vbench pdb    100

* ---- reference: the test block at vref, both outputs steered to vdd
vvref  vref   0      0.3
vtest  t      0      0
xref   vbench 0 ibias vref iin t t pdi nbias vbp lectia_test
viin   iin    0      0.3

xbias  vdd 0 nbias pdi pdb vbp lectia_bias

* ---- load: the OTA's PMOS sources M5, M7, M9 and M8 with their drains held near their levels
xm5    tail   vbp    vload  vload  sg13_lv_pmos w=22.4u l=0.7u ng=4  as=5.94p ad=4.26p ps=13.3u pd=1.52u
xm7    out    vbp    vload  vload  sg13_lv_pmos w=224u  l=0.7u ng=40 as=44.2p ad=42.6p ps=27u   pd=15.2u
xm9    vcn    vbp    vload  vload  sg13_lv_pmos w=11.2u l=0.7u ng=2  as=3.81p ad=2.13p ps=12.6u pd=0.76u
xm8    rtop   vbp    vload  vload  sg13_lv_pmos w=22.4u l=0.7u ng=4  as=5.94p ad=4.26p ps=13.3u pd=1.52u
vtail  tail   0      0.8
vout   out    0      0.55
vvcn   vcn    0      0.6
vrtop  rtop   0      0.75

.control
op
let i_pin_ua = i(vpin)*1e6
let i_copy_ua = -i(vdd)*1e6
let copy_error_pct = (i_copy_ua/i_pin_ua - 1)*100
let vbp_v = v(vbp)
print i_pin_ua i_copy_ua copy_error_pct vbp_v
.endc
.end
