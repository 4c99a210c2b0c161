* ------------------------------------------------------------------------
* seq_static.inc  sequencer stand-in holding the selects its pins load
* ------------------------------------------------------------------------
* A static bench has no clock, so the sequencer only holds its selects. This stand-in drives
* them from the pins as the select registers hold them after the pins' next edge, and holds
* ready low. The sequencer's gate netlist took nine tenths of each operating point's time in
* the test step's bench; the logic bench and the transient benches run the sequencer itself.
.subckt lectia_seq clk pd gain test ready g20 g80 t20 t80 vdd vss
bg80   g80    vss    v = v(gain, vss) > v(vdd, vss)/2 ? v(vdd, vss) : 0
bg20   g20    vss    v = v(gain, vss) > v(vdd, vss)/2 ? 0 : v(vdd, vss)
bt20   t20    vss    v = v(test, vss) > v(vdd, vss)/2 && v(gain, vss) < v(vdd, vss)/2 ? v(vdd, vss) : 0
bt80   t80    vss    v = v(test, vss) > v(vdd, vss)/2 && v(gain, vss) > v(vdd, vss)/2 ? v(vdd, vss) : 0
rready ready  vss    1k
.ends lectia_seq
