// Written by vaspread from the reduced results of sg13g2_a221oi_1: min:typ:max in ns
// at input slew 0.215957 ns and load 0.014217 pF.
`timescale 1ns/1ps

module sg13g2_a221oi_1 (Y, A1, A2, B1, B2, C1);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  input C1;

  assign Y = ~((A1 & A2) | (B1 & B2) | C1);

  specify
    (A1 => Y) = (0.237:0.289:0.301, 0.173:0.188:0.201);
    (A2 => Y) = (0.249:0.305:0.317, 0.172:0.188:0.201);
    (B1 => Y) = (0.216:0.273:0.284, 0.164:0.177:0.189);
    (B2 => Y) = (0.229:0.289:0.300, 0.163:0.177:0.190);
    (C1 => Y) = (0.179:0.264:0.275, 0.121:0.134:0.145);
  endspecify
endmodule
