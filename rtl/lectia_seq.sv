// ============================================================================
// lectia_seq.sv  wake-up sequencer of the lectia macro
// ============================================================================

`timescale 1ns / 1ps

module lectia_seq (
    input  logic clk,
    input  logic pd,
    output logic ready
);

    localparam int unsigned WAKE_EDGES = 52;

    logic       gated_clock;
    logic [1:0] sync;
    logic [5:0] count;

    // ------------------------------------------------------------ clock gate

    // The kit's OR2 is instantiated by name so that synthesis and the flow keep
    // it as the first cell on clk. In sleep its output sits high and at release
    // it can only fall, so the release itself never makes a rising edge (a NOR2
    // would rise together with the reset removal whenever clk is low).
    sg13g2_or2_1 clock_gate (
        .X (gated_clock),
        .A (clk),
        .B (pd)
    );

    // ------------------------------------------------------------ reset synchroniser

    always_ff @(posedge gated_clock or posedge pd)
        if (pd)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    // ------------------------------------------------------------ wake counter

    // Edges 1 and 2 after release fill the synchroniser and edges 3 to 54 are
    // counted, so ready rises with edge 54, between 53 and 54 periods after pd
    // falls.
    always_ff @(posedge gated_clock or posedge pd)
        if (pd)
            count <= '0;
        else if (sync[1] && !ready)
            count <= count + 6'd1;

    always_ff @(posedge gated_clock or posedge pd)
        if (pd)
            ready <= 1'b0;
        else if (sync[1] && count == 6'(WAKE_EDGES - 1))
            ready <= 1'b1;

endmodule

// ============================================================================
// simulation stand-in for the kit cell
// ============================================================================

// Synthesis defines SYNTHESIS and takes the cell from the kit's Liberty.
`ifndef SYNTHESIS
module sg13g2_or2_1 (
    output logic X,
    input  logic A,
    input  logic B
);
    assign X = A | B;
endmodule
`endif
