twin of M6 through a stand-in device
* ============================================================================
* twin.cir : m6_twin against a resistor of 1 MOhm l ng / w
* ============================================================================
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 as=0 ad=0
r1 d s {1meg*l*ng/w}
.ends

.include m6_twin.inc
vd  d 0 1
xt  d 0 0 0 m6_twin

.control
op
print -i(vd)
.endc
.end
