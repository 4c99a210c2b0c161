* small sequencer gate netlist for the bench input tests
.subckt seq clk pd gain ready g20 g80 vdd vss
x_1_ g20 g80 vdd vss sg13g2_inv_1
x_2_ _1_ g80 gain_sync_1 vdd vss sg13g2_xor2_1
* x_3_ g80 gated_clock _2_ _3_ vdd vss sg13g2_dfrbpq_1
x_4_ ready gated_clock _1_ _3_ vdd vss sg13g2_dfrbpq_1
x_5_ gain_sync_1 gated_clock g80 _3_ vdd vss sg13g2_dfrbpq_1
x_6_ g80 gated_clock _2_ _3_ vdd vss sg13g2_dfrbpq_1
x_7_ _3_ pd vdd vss sg13g2_inv_1
.ends seq
