// Written by vaspread from the reduced results of sg13g2_xnor2_1: min:typ:max in ns
// at input slew 0.215957 ns and load 0.0175497 pF.
`timescale 1ns/1ps

module sg13g2_xnor2_1 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = ~(A ^ B);

  specify
    (posedge A => (Y : A)) = (0.174:0.188:0.203, 0.177:0.189:0.202);
    (negedge A => (Y : A)) = (0.209:0.219:0.229, 0.202:0.214:0.225);
    (posedge B => (Y : B)) = (0.170:0.183:0.195, 0.168:0.181:0.194);
    (negedge B => (Y : B)) = (0.209:0.218:0.228, 0.193:0.205:0.217);
  endspecify
endmodule
