// Three-state buffer on a continuous assignment.
`timescale 1ns/1ps
module sg13g2_ebufn_4 (Z, A, TE_B);
  output Z;
  input A;
  input TE_B;
  assign Z = TE_B ? 1'bz : A;
  specify
    (A => Z) = (0.181:0.281:0.381, 0.182:0.282:0.382);
    (TE_B => Z) = (0.111:0.211:0.311, 0.112:0.212:0.312, 0.113:0.213:0.313,
                   0.114:0.214:0.314, 0.115:0.215:0.315, 0.116:0.216:0.316);
  endspecify
endmodule
