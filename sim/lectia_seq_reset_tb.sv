// ============================================================================
// lectia_seq_reset_tb.sv  power-up reset test of lectia_seq
// ============================================================================

`timescale 1ns / 1ps

module lectia_seq_reset_tb;

    localparam int  LANES  = 8;
    localparam real PERIOD = 20.0;     // ns
    localparam int  BOUND  = 2;        // rising clk edges with pd high
    localparam real STEP   = 0.5;      // ns between samples

    logic             pd;
    logic [LANES-1:0] clk;
    logic [LANES-1:0] ready;
    logic [LANES-1:0] armed;
    int unsigned      unknowns;
    int unsigned      rises [LANES];

    // ------------------------------------------------------------ lanes

    // Each lane has its own clock phase, and odd lanes hold clk unknown for their
    // first three periods.
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        localparam real PHASE = (lane + 0.5) * PERIOD / LANES;
        localparam bit  LATE  = lane % 2;

        int unsigned edges_high;

        lectia_seq dut (
            .clk   (clk[lane]),
            .pd    (pd),
            .ready (ready[lane])
        );

        initial begin
            clk[lane] = LATE ? 1'bx : 1'b0;
            #(PHASE + (LATE ? 3 * PERIOD : 0.0));
            forever begin
                clk[lane] = 1'b1;
                #(PERIOD / 2);
                clk[lane] = 1'b0;
                #(PERIOD / 2);
            end
        end

        // bound, counted in rising clk edges once pd is high
        initial begin
            armed[lane] = 1'b0;
            edges_high = 0;
            while (edges_high < BOUND) begin
                @(posedge clk[lane]);
                if (clk[lane] === 1'b1 && pd === 1'b1)
                    edges_high++;
            end
            armed[lane] = 1'b1;
        end

        always @(ready[lane]) begin
            if (armed[lane] && $isunknown(ready[lane]))
                unknowns++;
            if (ready[lane] === 1'b1)
                rises[lane]++;
        end
    end

    // ------------------------------------------------------------ samples

    // Samples at 0.05 ns past each half nanosecond never meet a clk or pd event.
    initial begin
        #(STEP / 10);
        forever begin
            for (int lane = 0; lane < LANES; lane++)
                if (armed[lane] && $isunknown(ready[lane]))
                    unknowns++;
            #STEP;
        end
    end

    // ------------------------------------------------------------ pd

    task automatic reach(input realtime moment);
        #(moment - $realtime);
    endtask

    // pd is unknown until the supply is up, then high, released, pulsed in the
    // second count and released again.
    initial begin
        unknowns = 0;
        for (int lane = 0; lane < LANES; lane++)
            rises[lane] = 0;
        pd = 1'bx;
        reach(1.3);     pd = 1'b1;
        reach(200.7);   pd = 1'b0;
        reach(1400.3);  pd = 1'b1;
        reach(1500.7);  pd = 1'b0;
        reach(2000.7);  pd = 1'b1;
        reach(2100.7);  pd = 1'b0;
        reach(3400.3);  pd = 1'b1;
        reach(3450.0);

        if (armed !== '1)
            $fatal(1, "reset_test: lanes %b never saw %0d clk edges with pd high", ~armed, BOUND);
        for (int lane = 0; lane < LANES; lane++)
            $display("reset_test: lane %0d  ready rose %0d times", lane, rises[lane]);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_test_end");
        $finish;
    end

endmodule
