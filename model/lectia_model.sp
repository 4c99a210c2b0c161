* ------------------------------------------------------------------------
* lectia_model.sp  lectia macro as model and RTL sequencer
* ------------------------------------------------------------------------
* Same ports as lectia. The model card lectia_fit comes from a parameter file
* (model/params/CORNER.inc), and the sequencer from sim/lectia_seq_cosim.sp.
* ibias is not modelled and has no path inside, so a bench must give it one,
* and the test current is the card's, not a copy of ibias. g20 has no load in
* the model, which selects on g80 alone.
.subckt lectia_model vdd vss pd gain test clk vref ibias iin out ready
nmacro vdd vss pd vref iin out g80 t20 t80                     lectia_fit
xseq   clk pd gain test ready g20 g80 t20 t80 vdd vss          lectia_seq
.ends lectia_model
