* small sequencer gate netlist for the bench input tests
.subckt seq clk pd gain test ready g20 g80 t20 t80 vdd vss
x_1_ g20 g80 vdd vss sg13g2_inv_1
x_2_ _1_ g80 gain_sync_1 vdd vss sg13g2_xor2_1
* x_3_ g80 gated_clock _2_ _3_ vdd vss sg13g2_dfrbpq_1
x_4_ ready gated_clock _1_ _3_ vdd vss sg13g2_dfrbpq_1
x_5_ gain_sync_1 gated_clock g80 _3_ vdd vss sg13g2_dfrbpq_1
x_6_ g80 gated_clock _2_ _3_ vdd vss sg13g2_dfrbpq_1
x_7_ _3_ pd vdd vss sg13g2_inv_1
x_8_ test_select gated_clock _4_ _3_ vdd vss sg13g2_dfrbpq_1
x_9_ _4_ test_select test_sync_1 vdd vss sg13g2_xor2_1
x_10_ test_sync_1 gated_clock test _3_ vdd vss sg13g2_dfrbpq_1
x_11_ t20 g80 test_select vdd vss sg13g2_nor2b_1
x_12_ t80 g80 test_select vdd vss sg13g2_and2_1
.ends seq
