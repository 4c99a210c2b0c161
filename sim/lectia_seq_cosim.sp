* ============================================================================
* lectia_seq_cosim.sp  lectia_seq as RTL under d_cosim (Icarus)
* ============================================================================

.subckt lectia_seq clk pd gain test ready g20 g80 t20 t80 vdd vss

* d_cosim takes the module's inputs, then its outputs, in declaration order
abridge_in  [clk pd gain test]                 [clk_d pd_d gain_d test_d]                 seq_receiver
acosim      [clk_d pd_d gain_d test_d]         [ready_d g20_d g80_d t20_d t80_d]          seq_rtl
abridge_out [ready_d g20_d g80_d t20_d t80_d]  [ready g20 g80 t20 t80]                    seq_driver

* The receiver has one threshold at half the corner's supply. A band between
* in_low and in_high passes through X, and the RTL would then count two rising
* edges a cycle.
.model seq_receiver adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                               rise_delay=20p fall_delay=20p)

* ngspice lowers the case of every path in sim_args, so this one must reach
* Icarus through a link with a lower-case name. signoff fills in $ROOT, links
* the .vvp into the run folder under such a name and rewrites the path, and
* meas.logic and meas.model do the same in their own run folders. Build the
* .vvp with sim/build_seq.sh before any run.
.model seq_rtl d_cosim (simulation="ivlng"
+                       sim_args=["$ROOT/build/seq/lectia_seq.vvp"]
+                       delay=150p)

* The driver swings from ground, so vdd and vss carry no current in this view.
.model seq_driver dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                             t_rise=150p t_fall=150p)

.ends lectia_seq
