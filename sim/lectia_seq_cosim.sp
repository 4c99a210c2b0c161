* ============================================================================
* lectia_seq_cosim.sp  lectia_seq as RTL under d_cosim (Icarus)
* ============================================================================

.subckt lectia_seq clk pd ready vdd vss

* d_cosim takes the module's inputs in declaration order (clk, pd)
abridge_in  [clk pd]     [clk_d pd_d] seq_receiver
acosim      [clk_d pd_d] [ready_d]    seq_rtl
abridge_out [ready_d]    [ready]      seq_driver

* The receiver has one threshold at half the corner's supply. A band between
* in_low and in_high passes through X, and the RTL would then count two rising
* edges a cycle.
.model seq_receiver adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                               rise_delay=20p fall_delay=20p)

* signoff replaces $ROOT in included files too and links the .vvp into the
* run folder. Build it with sim/build_seq.sh before any run.
.model seq_rtl d_cosim (simulation="ivlng"
+                       sim_args=["$ROOT/build/seq/lectia_seq.vvp"]
+                       delay=150p)

* The driver swings from ground, so vdd and vss carry no current in this view.
.model seq_driver dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                             t_rise=150p t_fall=150p)

.ends lectia_seq
