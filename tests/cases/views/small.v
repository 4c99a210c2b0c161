module small_seq (clk,
    gain,
    pd,
    ready,
    test);
 input clk;
 input gain;
 input pd;
 output ready;
 input test;

 wire gated;
 wire \sync[0] ;
 wire \tsync[0] ;
 wire pd_n;

 small_or2 gate (.A(clk),
    .B(pd),
    .X(gated));
 small_inv \inv[0]  (.A(pd),
    .Y(pd_n));
 small_dff \sync[0]$_DFF_  (.CLK(gated),
    .D(gain),
    .RESET_B(pd_n),
    .Q(\sync[0] ));
 small_dff last (.CLK(gated),
    .D(\sync[0] ),
    .RESET_B(pd_n),
    .Q(ready));
 small_dff \tsync[0]$_DFF_  (.CLK(gated),
    .D(test),
    .RESET_B(pd_n),
    .Q(\tsync[0] ));
endmodule
