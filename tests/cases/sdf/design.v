// x1 and x2 share their inputs; x1 drives an output port, x2 the inputs of x3 and x4.
module case_design(a, b, c, y, z, w);
  input a;
  input b;
  input c;
  output y;
  output z;
  output w;
  wire n;
  case_xnor2_1 x1 (.A(a), .B(b), .Y(y));
  case_xnor2_1 x2 (.A(a), .B(b), .Y(n));
  case_xnor2_1 x3 (.A(n), .B(c), .Y(z));
  case_xnor2_1 x4 (.A(c), .B(n), .Y(w));
endmodule
