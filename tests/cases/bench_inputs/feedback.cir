renamed feedback block against its original through stand-in devices
* ============================================================================
* feedback.cir : lectia_feedback_schematic beside lectia_feedback, stand-in kit devices
* ============================================================================
.subckt rppd p m b w=1u l=1u b=0
r1 p m {260*l/w}
.ends
.subckt cap_cmim t b w=1u l=1u
c1 t b {1.5e-3*w*l}
.ends

.include feedback_cell.sp
.include lectia_feedback_schematic.inc
vo  out 0 dc 0 ac 1
va  a   0 0
vb  b   0 0
xo  out a b 0 lectia_feedback
vc  c   0 0
vd  d   0 0
xs  out c d 0 lectia_feedback_schematic

.control
ac lin 1 5meg 5meg
let y20_original = mag(i(va))
let y20_copy = mag(i(vc))
let y80_original = mag(i(vb))
let y80_copy = mag(i(vd))
print y20_original y20_copy y80_original y80_copy
.endc
.end
