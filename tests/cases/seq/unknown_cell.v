module tiny(a, y);
  input a;
  output y;
  sg13g2_frob_1 odd (
    .A(a),
    .Y(y)
  );
endmodule
