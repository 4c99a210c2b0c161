* ------------------------------------------------------------------------
* steady_bias.inc  reference and bias current, always on
* ------------------------------------------------------------------------
vvref  vrefs  0      0.3
rvref  vrefs  vref   1k
iibias vbench ibias  10u
ribias ibias  0      10meg

* Without a start at the working point of the reference's drain loop, gmin and source
* stepping found no operating point at slow_1p08V_m40C.
.nodeset v(xdut.nbias)=0.35 v(ibias)=0.3
