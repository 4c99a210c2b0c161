module tiny(a, y);
  input a;
  output y;
  sg13g2_nor2_1 open (
    .A(a),
    .B(),
    .Y(y)
  );
endmodule
