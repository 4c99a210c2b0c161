// ============================================================================
// lectia.v  port stub of the lectia macro
// ============================================================================

// Ports in the order of .subckt lectia in cells/lectia.sp
module lectia (
    vdd,
    vss,
    pd,
    gain,
    test,
    clk,
    vref,
    ibias,
    iin,
    out,
    ready
);

    // ------------------------------------------------------------ supply
    inout  vdd;
    inout  vss;

    // ------------------------------------------------------------ logic
    input  pd;
    input  gain;
    input  test;
    input  clk;
    output ready;

    // ------------------------------------------------------------ analog
    input  vref;
    input  ibias;
    inout  iin;
    output out;

endmodule
