Select presets on a gate netlist of stand-in cells
* ============================================================================
* preset.cir : select_preset against 1 kOhm latch nodes
* ============================================================================
.param vdd=1.2 gain_high=1 test_high=0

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
.subckt sg13g2_nor2b_1 y a b_n vdd vss
ry y vss 1meg
.ends
.subckt sg13g2_and2_1 x a b vdd vss
rx x vss 1meg
.ends

.include seq_gates.sp
.subckt macro vdd vss pd gain test clk ready
xseq clk pd gain test ready g20 g80 t20 t80 vdd vss seq
.ends

vdd  vdd 0 1.2
xdut vdd 0 0 0 0 0 ready macro
.include select_preset.inc

* The gain's preset first alone, then with the test's, then the test's alone, each moved by
* the bench parameter and a reset.
.control
op
echo "gain_alone_select = $&v(xdut.xseq.x_6_.net5)"
echo "gain_alone_test = $&v(xdut.xseq.x_8_.net5)"
alterparam test_high=1
reset
op
echo "both_select = $&v(xdut.xseq.x_6_.net5)"
echo "both_test = $&v(xdut.xseq.x_8_.net5)"
alterparam gain_high=0
reset
op
echo "test_alone_select = $&v(xdut.xseq.x_6_.net5)"
echo "test_alone_test = $&v(xdut.xseq.x_8_.net5)"
print v(xdut.xseq.x_4_.net5) v(xdut.xseq.x_5_.net5) v(xdut.xseq.x_10_.net5)
.endc
.end
