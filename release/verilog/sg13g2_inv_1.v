// Written by vaspread from the reduced results of sg13g2_inv_1: min:typ:max in ns
// at input slew 0.215957 ns and load 0.0250043 pF.
`timescale 1ns/1ps

module sg13g2_inv_1 (Y, A);
  output Y;
  input A;

  assign Y = ~A;

  specify
    (A => Y) = (0.164:0.172:0.180, 0.148:0.160:0.171);
  endspecify
endmodule
