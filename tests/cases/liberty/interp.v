module top (a, y);
  input a;
  output y;
  case_inv u1 (.A(a), .Y(y));
endmodule
