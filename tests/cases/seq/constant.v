module tiny(a, y);
  input a;
  output y;
  sg13g2_nor2_1 tied (
    .A(a),
    .B(1'h0),
    .Y(y)
  );
endmodule
