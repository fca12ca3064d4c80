module icarus_case (a, b, c, y);
  input a;
  input b;
  input c;
  output y;
  wire n1;
  sg13g2_nand2_1 u0 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sg13g2_xnor2_1 u1 (
    .A(n1),
    .B(c),
    .Y(y)
  );
endmodule
