// Written by vaspread from the reduced results of sg13g2_nand2_1: min:typ:max in ns
// at input slew 0.215957 ns and load 0.0214563 pF.
`timescale 1ns/1ps

module sg13g2_nand2_1 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = ~(A & B);

  specify
    (A => Y) = (0.156:0.164:0.172, 0.180:0.192:0.204);
    (B => Y) = (0.160:0.169:0.177, 0.179:0.192:0.205);
  endspecify
endmodule
