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
    logic             gain;
    logic             test;
    logic [LANES-1:0] clk;
    logic [LANES-1:0] ready;
    logic [LANES-1:0] g20;
    logic [LANES-1:0] g80;
    logic [LANES-1:0] t20;
    logic [LANES-1:0] t80;
    logic [LANES-1:0] armed;
    int unsigned      unknowns;
    int unsigned      rises [LANES];
    int unsigned      selects [LANES];
    int unsigned      tests [LANES];

    // Icarus reports any indexed bits in one concatenation as unknown, so each
    // output is tested alone.
    function automatic bit unknown(input int lane);
        return $isunknown(ready[lane]) || $isunknown(g20[lane]) || $isunknown(g80[lane])
            || $isunknown(t20[lane]) || $isunknown(t80[lane]);
    endfunction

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
            .gain  (gain),
            .test  (test),
            .ready (ready[lane]),
            .g20   (g20[lane]),
            .g80   (g80[lane]),
            .t20   (t20[lane]),
            .t80   (t80[lane])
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

        always @(ready[lane] or g20[lane] or g80[lane] or t20[lane] or t80[lane])
            if (armed[lane] && unknown(lane))
                unknowns++;

        always @(posedge ready[lane])
            if (ready[lane] === 1'b1)
                rises[lane]++;

        always @(posedge g80[lane])
            if (g80[lane] === 1'b1)
                selects[lane]++;

        always @(posedge t20[lane] or posedge t80[lane])
            if (t20[lane] === 1'b1 || t80[lane] === 1'b1)
                tests[lane]++;
    end

    // ------------------------------------------------------------ samples

    // Samples at 0.05 ns past each half nanosecond never meet a clk or pd event.
    initial begin
        #(STEP / 10);
        forever begin
            for (int lane = 0; lane < LANES; lane++)
                if (armed[lane] && unknown(lane))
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
        for (int lane = 0; lane < LANES; lane++) begin
            rises[lane] = 0;
            selects[lane] = 0;
            tests[lane] = 0;
        end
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
            $display("reset_test: lane %0d  ready rose %0d times, g80 %0d times, test %0d times",
                     lane, rises[lane], selects[lane], tests[lane]);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_test_end");
        $finish;
    end

    // ------------------------------------------------------------ gain

    // gain is unknown until pd has been high for a while, so the first release
    // is at the second gain. It then changes with ready high, in sleep, for
    // 10 ns in the second count (which some lanes' edges miss), in the pd pulse
    // and with ready high again.
    initial begin
        gain = 1'bx;
        reach(150.3);   gain = 1'b1;
        reach(1300.3);  gain = 1'b0;
        reach(1450.3);  gain = 1'b1;
        reach(1800.3);  gain = 1'b0;
        reach(1810.3);  gain = 1'b1;
        reach(2050.3);  gain = 1'b0;
        reach(3200.3);  gain = 1'b1;
    end

    // ------------------------------------------------------------ test

    // test is unknown until pd has been high for a while, so the first release
    // has the test current on. It then changes with gain while ready is high, in
    // the pd pulse, a period after gain's pulse in the second count, in sleep,
    // and a period after gain with ready high again.
    initial begin
        test = 1'bx;
        reach(100.3);   test = 1'b1;
        reach(1300.3);  test = 1'b0;
        reach(1480.3);  test = 1'b1;
        reach(1820.3);  test = 1'b0;
        reach(2060.3);  test = 1'b1;
        reach(3220.3);  test = 1'b0;
    end

endmodule
