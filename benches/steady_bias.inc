* ------------------------------------------------------------------------
* steady_bias.inc  reference and bias current, always on
* ------------------------------------------------------------------------
vvref  vrefs  0      0.3
rvref  vrefs  vref   1k
iibias vbench ibias  10u
ribias ibias  0      10meg
