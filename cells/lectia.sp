* ------------------------------------------------------------------------
* lectia.sp  current-telemetry TIA macro, top level
* ------------------------------------------------------------------------
.subckt lectia vdd vss pd clk vref ibias iin out ready
xpdctl vdd vss pd pdi pdb                       lectia_pdctl
xbias  vdd vss ibias pdi pdb vbp                lectia_bias
xkick  vdd vss pdb vbp                          lectia_kick
xota   vdd vss vref iin out vbp pdi             lectia_ota
xfb    out iin vss                              lectia_feedback
xclamp vss out pdi                              lectia_clamp
xseq   clk pd ready vdd vss                     lectia_seq

* ---- estimated wire loads
cw1    iin  vss  20f
cw2    out  vss  20f
cw3    pdi  vss  10f
cw4    pdb  vss  10f
.ends lectia
