// An inverter drives one input of a two-input XNOR, whose output drives the data input of an enabled
// three-state buffer into a load at the output port.
module release_path (path_in, path_out, stage2_B, stage3_TE_B);
  input path_in;
  output path_out;
  input stage2_B;
  input stage3_TE_B;
  wire net1, net2;

  sg13g2_inv_1 stage1 (.Y(net1), .A(path_in));
  sg13g2_xnor2_1 stage2 (.Y(net2), .A(net1), .B(stage2_B));
  sg13g2_ebufn_4 stage3 (.Z(path_out), .A(net2), .TE_B(stage3_TE_B));
endmodule
