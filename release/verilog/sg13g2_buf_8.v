// Written by vaspread from the reduced results of sg13g2_buf_8: min:typ:max in ns
// at input slew 0.215957 ns and load 0.0707057 pF.
`timescale 1ns/1ps

module sg13g2_buf_8 (X, A);
  output X;
  input A;

  assign X = A;

  specify
    (A => X) = (0.139:0.146:0.153, 0.145:0.151:0.157);
  endspecify
endmodule
