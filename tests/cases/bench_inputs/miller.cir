twin of the Miller halves through a stand-in capacitor
* ============================================================================
* miller.cir : miller_twin against a capacitor of 1 fF/um2
* ============================================================================
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus {w*l*1e-3}
.ends

.include m6_twin.inc
v1  t1 0 dc 0 ac 1
v2  t2 0 dc 0 ac 1
xt  t1 t2 0 miller_twin

.control
ac lin 1 1meg 1meg
let share_cc1 = imag(i(v1))/(imag(i(v1)) + imag(i(v2)))
let cc2_ff = -imag(i(v2))/(2*pi*1meg)*1e15
print share_cc1 cc2_ff
.endc
.end
