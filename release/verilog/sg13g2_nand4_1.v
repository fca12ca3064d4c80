// Written by vaspread from the reduced results of sg13g2_nand4_1: min:typ:max in ns
// at input slew 0.215957 ns and load 0.0154157 pF.
`timescale 1ns/1ps

module sg13g2_nand4_1 (Y, A, B, C, D);
  output Y;
  input A;
  input B;
  input C;
  input D;

  assign Y = ~(A & B & C & D);

  specify
    (A => Y) = (0.142:0.149:0.157, 0.224:0.238:0.254);
    (B => Y) = (0.147:0.155:0.163, 0.238:0.253:0.268);
    (C => Y) = (0.151:0.159:0.168, 0.244:0.259:0.275);
    (D => Y) = (0.154:0.163:0.171, 0.246:0.263:0.279);
  endspecify
endmodule
