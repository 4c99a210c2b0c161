* ------------------------------------------------------------------------
* lectia.sp  current-telemetry TIA macro, top level
* ------------------------------------------------------------------------
* Instances only, since this is the macro's LVS schematic. The straps'
* capacitances come from the macro's extraction into the benches' copy.
.include lectia_pdctl.sp
.include lectia_test.sp
.include lectia_bias.sp
.include lectia_kick.sp
.include lectia_ota.sp
.include lectia_feedback.sp
.include lectia_gainsw.sp
.include lectia_clamp.sp
.include ../build/flow/lectia_seq_routed.sp

.subckt lectia vdd vss pd gain test clk vref ibias iin out ready
xpdctl vdd vss pd pdi pdb                                lectia_pdctl
xtest  vdd vss ibias vref iin t20 t80 pdi nbias vbp      lectia_test
xbias  vdd vss nbias pdi pdb vbp                         lectia_bias
xkick  vdd vss pdb vbp                                   lectia_kick
xota   vdd vss vref inn out vbp pdi g20 g80              lectia_ota
xfb    out x20 x80 vss                                   lectia_feedback
xsw    iin inn x20 x80 g20 g80 vss                       lectia_gainsw
xclamp vss out pdi                                       lectia_clamp
xseq   clk pd gain test ready g20 g80 t20 t80 vdd vss    lectia_seq
.ends lectia
