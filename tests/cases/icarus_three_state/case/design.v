// u0 drives port z and the data input of u1; each has its own enable.
module three_state_design(a, e0, e1, z, y);
  input a;
  input e0;
  input e1;
  output z;
  output y;
  case_ebufn_1 u0 (.A(a), .TE_B(e0), .Z(z));
  case_ebufn_1 u1 (.A(z), .TE_B(e1), .Z(y));
endmodule
