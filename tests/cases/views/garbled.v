// lectia port stub with a missing semicolon
module lectia (vdd, vss, pd, gain, test, clk, vref, ibias, iin, out, ready);
    inout  vdd;
    inout  vss
    input  pd;
endmodule
