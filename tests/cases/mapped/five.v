// One instance of each of the five cells, for the netlist check
module five (a, b, c, d, e, y, z);
  input a, b, c, d, e;
  output y, z;
  wire n1, n2, n3, n4;

  sg13g2_nand2_1 u1 (.A(a), .B(b), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(n2));
  sg13g2_buf_8 u3 (.A(n2), .X(n3));
  sg13g2_nand4_1 u4 (.A(n3), .B(c), .C(d), .D(e), .Y(n4));
  sg13g2_a221oi_1 u5 (.A1(n4), .A2(a), .B1(b), .B2(c), .C1(d), .Y(y));
  assign z = n3;
endmodule
