select preset on a gate netlist of stand-in cells
* ============================================================================
* preset.cir : select_preset against a 1 kOhm latch node
* ============================================================================
.param vdd=1.2 gain_high=1

* ---- stand-in cells
.subckt sg13g2_dfrbpq_1 q clk d reset_b vdd vss
rlatch net5 vss 1k
eq     q    vss net5 vss 1
.ends
.subckt sg13g2_inv_1 y a vdd vss
ry y vss 1meg
.ends
.subckt sg13g2_xor2_1 x a b vdd vss
rx x vss 1meg
.ends

.include seq_gates.sp
.subckt macro vdd vss pd gain clk ready
xseq clk pd gain ready g20 g80 vdd vss seq
.ends

vdd  vdd 0 1.2
xdut vdd 0 0 0 0 ready macro
.include select_preset.inc

.control
op
print v(xdut.xseq.x_6_.net5) v(xdut.xseq.x_4_.net5) v(xdut.xseq.x_5_.net5) v(xdut.g80)
.endc
.end
