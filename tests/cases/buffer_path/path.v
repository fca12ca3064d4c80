// A two-input NAND and an inverter drive the large input of an eight-fold buffer, which drives a
// heavy load at the output port.
module buffer_path (path_in, path_out, stage1_A);
  input path_in;
  output path_out;
  input stage1_A;
  wire net1, net2;

  sg13g2_nand2_1 stage1 (.Y(net1), .A(stage1_A), .B(path_in));
  sg13g2_inv_1 stage2 (.Y(net2), .A(net1));
  sg13g2_buf_8 stage3 (.X(path_out), .A(net2));
endmodule
