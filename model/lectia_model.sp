* ------------------------------------------------------------------------
* lectia_model.sp  lectia macro as model and RTL sequencer
* ------------------------------------------------------------------------
* Same ports as lectia. The model card lectia_fit comes from a parameter file
* (model/params/CORNER.inc), and the sequencer from sim/lectia_seq_cosim.sp.
* ibias is not modelled and has no path inside, so a bench must give it one.
.subckt lectia_model vdd vss pd clk vref ibias iin out ready
nmacro vdd vss pd vref iin out lectia_fit
xseq   clk pd ready vdd vss lectia_seq
.ends lectia_model
