module mapped_design (a1, a2, b1, b2, c1, p, q, r, s, enable, select, data, data_path, aoi, nand4, enable_n,
                      gated, gated_path);
  input a1, a2, b1, b2, c1;
  input p, q, r, s;
  input enable, select;
  input [14:0] data;
  input data_path;
  output aoi, nand4, enable_n;
  output [14:0] gated;
  output gated_path;
  wire strobe;

  assign aoi = ~((a1 & a2) | (b1 & b2) | c1);
  assign nand4 = ~(p & q & r & s);
  assign enable_n = ~enable;

  // Fan-out of sixteen; one bit has ports of its own for the path gate
  assign strobe = enable & select;
  assign gated = ~(data & {15{strobe}});
  assign gated_path = ~(data_path & strobe);
endmodule
