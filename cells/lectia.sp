* ------------------------------------------------------------------------
* lectia.sp  current-telemetry TIA macro, top level
* ------------------------------------------------------------------------
.subckt lectia vdd vss pd gain clk vref ibias iin out ready
xpdctl vdd vss pd pdi pdb                       lectia_pdctl
xbias  vdd vss ibias pdi pdb vbp                lectia_bias
xkick  vdd vss pdb vbp                          lectia_kick
xota   vdd vss vref inn out vbp pdi g20 g80     lectia_ota
xfb    out x20 x80 vss                          lectia_feedback
xsw    iin inn x20 x80 g20 g80 vss              lectia_gainsw
xclamp vss out pdi                              lectia_clamp
xseq   clk pd gain ready g20 g80 vdd vss        lectia_seq

* ---- estimated wire loads
cw1    iin  vss  20f
cw2    out  vss  20f
cw3    pdi  vss  10f
cw4    pdb  vss  10f
cw5    inn  vss  10f
cw6    x20  vss  10f
cw7    x80  vss  10f
cw8    g20  vss  10f
cw9    g80  vss  10f
.ends lectia
