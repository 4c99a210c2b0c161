* ------------------------------------------------------------------------
* lectia_env.inc  bench supplies and resistor copy
* ------------------------------------------------------------------------
* ---- supplies
* the macro's vdd is measured alone; bench sources take theirs from vbench
vdd    vdd    0      {vdd}
vbench vbench 0      {vdd}

* ---- resistor copy
* the measured input current, copied onto a feedback block from the bench's own 0.3 V
vcref  cref   0      0.3
fcopy  0      copy   vmeas 1
xcopy  copy   cref   0      lectia_feedback
