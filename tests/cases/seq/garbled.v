module tiny(a, y);
  input a;
  output y;
  sg13g2_inv_1 cut (
    .A(a),
    .Y(
