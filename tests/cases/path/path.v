// Every side input has its own port so that the constraints can fix it with
// set_case_analysis.
module path_gate (path_in, path_out,
  stage1_B, stage1_C, stage1_D,
  stage2_A1, stage2_A2, stage2_B1, stage2_B2,
  stage3_A, stage3_B, stage3_C,
  stage4_A1, stage4_A2, stage4_B1, stage4_B2);
  input path_in;
  output path_out;
  input stage1_B, stage1_C, stage1_D;
  input stage2_A1, stage2_A2, stage2_B1, stage2_B2;
  input stage3_A, stage3_B, stage3_C;
  input stage4_A1, stage4_A2, stage4_B1, stage4_B2;
  wire net1, net2, net3;

  sg13g2_nand4_1 stage1 (.Y(net1), .A(path_in), .B(stage1_B), .C(stage1_C), .D(stage1_D));
  sg13g2_a221oi_1 stage2 (.Y(net2), .A1(stage2_A1), .A2(stage2_A2), .B1(stage2_B1), .B2(stage2_B2), .C1(net1));
  sg13g2_nand4_1 stage3 (.Y(net3), .A(stage3_A), .B(stage3_B), .C(stage3_C), .D(net2));
  sg13g2_a221oi_1 stage4 (.Y(path_out), .A1(stage4_A1), .A2(stage4_A2), .B1(stage4_B1), .B2(stage4_B2), .C1(net3));
endmodule
