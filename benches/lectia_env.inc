* ------------------------------------------------------------------------
* lectia_env.inc  bench supplies and resistor copies
* ------------------------------------------------------------------------
.include $ROOT/benches/supplies.inc

* ---- resistor copies
* The measured input current is copied onto a feedback block from the bench's own 0.3 V, one
* block for each gain, driven at that network's own end so that no switch enters the
* reference. The other network's end is tied to its out, so it carries nothing.
vcref  cref   0      0.3
fcopy  0      copy   vmeas 1
xcopy  copy   cref   copy   0               lectia_feedback
fcopy8 0      copy80 vmeas 1
xcopy8 copy80 copy80 cref   0               lectia_feedback
