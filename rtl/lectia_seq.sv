// ============================================================================
// lectia_seq.sv  wake-up, gain and self-test sequencer of lectia
// ============================================================================

`timescale 1ns / 1ps

module lectia_seq (
    input  logic clk,
    input  logic pd,
    input  logic gain,
    input  logic test,
    output logic ready,
    output logic g20,
    output logic g80,
    output logic t20,
    output logic t80
);

    // rising edges counted after the two that synchronise the release, and
    // after the edge that loads a new gain or test select
    localparam int unsigned WAKE_EDGES = 52;
    localparam int unsigned GAIN_EDGES = 40;

    // ------------------------------------------------------------ count states

    // The count is a 6-bit XNOR LFSR (x^6 + x^5 + 1, 63 states from zero)
    // rather than a binary counter, because its restart at a constant costs one
    // gate a bit and every cell leaks in sleep.
    function automatic logic [5:0] advance(input logic [5:0] state);
        return {state[4:0], ~(state[5] ^ state[4])};
    endfunction

    function automatic logic [5:0] after(input int unsigned steps);
        logic [5:0] state;
        state = '0;
        for (int unsigned step = 0; step < steps; step++)
            state = advance(state);
        return state;
    endfunction

    localparam logic [5:0] LAST    = after(WAKE_EDGES + 1);
    localparam logic [5:0] RESTART = after(WAKE_EDGES + 2 - GAIN_EDGES);

    logic       gated_clock;
    logic [1:0] gain_sync;
    logic [1:0] test_sync;
    logic       select;
    logic       test_select;
    logic       next_select;
    logic       next_test;
    logic       first;
    logic       change;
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

    // ------------------------------------------------------------ pin synchronisers

    always_ff @(posedge gated_clock or posedge pd)
        if (pd) begin
            gain_sync <= 2'b00;
            test_sync <= 2'b00;
        end else begin
            gain_sync <= {gain_sync[0], gain};
            test_sync <= {test_sync[0], test};
        end

    assign change = (gain_sync[1] ^ select) | (test_sync[1] ^ test_select);

    // ------------------------------------------------------------ selects

    // Until the release is synchronised (count in its first two states) each
    // select follows its pin's first register, so it holds the pin's level
    // before a change can be seen. Awake a select moves only while ready is
    // low: a change of either pin seen with ready high clears ready on that
    // edge and reaches the switches one edge later.
    assign first       = count[5:1] == '0;
    assign next_select = first ? gain_sync[0] : ready ? select      : gain_sync[1];
    assign next_test   = first ? test_sync[0] : ready ? test_select : test_sync[1];

    // The selects and ready are written only when they change. Icarus reports
    // every write to a register behind an output to d_cosim, even of the same
    // value, and each report cuts ngspice's time step. Around the model that
    // stalled the logic bench.
    always_ff @(posedge gated_clock or posedge pd)
        if (pd)
            select <= 1'b0;
        else if (next_select != select)
            select <= next_select;

    always_ff @(posedge gated_clock or posedge pd)
        if (pd)
            test_select <= 1'b0;
        else if (next_test != test_select)
            test_select <= next_test;

    // Where both selects move on one edge, t20 or t80 can pulse for a gate
    // delay. Ready is low by then, so no reading is taken.
    assign g80 = select;
    assign g20 = ~select;
    assign t20 = test_select & ~select;
    assign t80 = test_select & select;

    // ------------------------------------------------------------ wake count

    // The count's first two registers synchronise the release. On edge 1 only
    // count[0] leaves its reset state, and only count[1] reads it before it
    // settles, since every other use of count[0] is masked by bits still low.
    // Ready rises with edge 54, 53 to 54 periods after pd falls. A change of
    // either pin and a high ready hold the count at RESTART, so ready rises
    // GAIN_EDGES edges after the last select edge.
    always_ff @(posedge gated_clock or posedge pd)
        if (pd)
            count <= '0;
        else if (change || ready)
            count <= RESTART;
        else
            count <= advance(count);

    always_ff @(posedge gated_clock or posedge pd)
        if (pd)
            ready <= 1'b0;
        else if (ready && change)
            ready <= 1'b0;
        else if (!ready && !change && count == LAST)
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
