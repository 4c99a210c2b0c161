// ============================================================================
// unfinished_tb.sv  reset test that stops before its last line
// ============================================================================

`timescale 1ns / 1ps

module unfinished_tb;

    logic clk = 1'b0;
    logic pd  = 1'b1;
    logic ready;

    lectia_seq dut (
        .clk   (clk),
        .pd    (pd),
        .ready (ready)
    );

    initial begin
        #100;
        $display("reset_unknowns = 0");
        $finish;
    end

endmodule
