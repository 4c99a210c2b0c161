/* small.v  two-flop chain with an escaped name and an alias */

module tiny(clk, rst_n, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output q;
  wire q;
  wire _0_;
  wire _2_;
  wire [1:0] stage;
  wire \hold.n ;
  sg13g2_tiehi _1_ (
    .L_HI(_0_)
  );
  sg13g2_dfrbpq_1 first (
    .CLK(clk),
    .D(_0_),
    .Q(stage[0]),
    .RESET_B(rst_n)
  );
  // pins in another order than the cell's ports
  sg13g2_dfrbpq_1 second (.RESET_B(rst_n), .Q(stage[1]), .D(stage[0]), .CLK(clk));
  sg13g2_inv_1 invert (
    .A(stage[1]),
    .Y(\hold.n )
  );
  sg13g2_nor2_1 \out.gate  (
    .A(\hold.n ),
    .B(clk),
    .Y(_2_)
  );
  assign q = _2_;
endmodule
