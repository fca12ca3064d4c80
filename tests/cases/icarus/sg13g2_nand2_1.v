`timescale 1ns/1ps
module sg13g2_nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = ~(A & B);
  specify
    (A => Y) = (0.021:0.025:0.031, 0.017:0.019:0.024);
    (B => Y) = (0.023:0.027:0.034, 0.015:0.018:0.022);
  endspecify
endmodule
