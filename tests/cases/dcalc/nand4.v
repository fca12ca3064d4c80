module one_nand4 (a, b, c, d, y);
  input a, b, c, d;
  output y;

  sg13g2_nand4_1 u1 (.Y(y), .A(a), .B(b), .C(c), .D(d));
endmodule
