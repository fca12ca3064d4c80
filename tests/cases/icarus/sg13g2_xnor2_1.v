`timescale 1ns/1ps
module sg13g2_xnor2_1 (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = ~(A ^ B);
  specify
    (posedge A => (Y : A)) = (0.041:0.046:0.052, 0.033:0.038:0.044);
    (negedge A => (Y : A)) = (0.036:0.042:0.049, 0.029:0.035:0.040);
    (posedge B => (Y : B)) = (0.045:0.051:0.058, 0.031:0.037:0.043);
    (negedge B => (Y : B)) = (0.039:0.044:0.053, 0.027:0.032:0.039);
  endspecify
endmodule
