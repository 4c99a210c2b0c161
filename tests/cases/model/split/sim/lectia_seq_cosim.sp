* RTL view whose outputs leave through one bridge each

.subckt lectia_seq clk pd gain test ready g20 g80 t20 t80 vdd vss
abridge_in  [clk pd gain test]                [clk_d pd_d gain_d test_d]        seq_receiver
acosim      [clk_d pd_d gain_d test_d]        [ready_d g20_d g80_d t20_d t80_d] seq_rtl
aready      [ready_d]                         [ready]                           seq_driver
aselect     [g20_d g80_d t20_d t80_d]         [g20 g80 t20 t80]                 seq_driver
.model seq_rtl d_cosim (simulation="ivlng"
+                       sim_args=["$ROOT/build/seq/lectia_seq.vvp"])
.ends lectia_seq
