module tiny(a, y);
  input a;
  output y;
  sg13g2_nor2_1 short_of_b (
    .A(a),
    .Y(y)
  );
endmodule
