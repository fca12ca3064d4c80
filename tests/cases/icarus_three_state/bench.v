// Delay of every Z transition of one sg13g2_ebufn_4, with an optional SDF.
`timescale 1ns/1ps
module three_state_bench;
  reg a = 0, te_b = 0, strong = 1;
  reg [8*6:1] step = "init";
  reg [8*256:1] sdf;
  real start = 0;
  wire te_b_net, z;

  // Letting go of the strong driver leaves TE_B at the pull driver's level. Icarus still sees an
  // event on the TE_B path, which STEP 01 and 10 need.
  assign (strong0, strong1) te_b_net = strong ? te_b : 1'bz;
  assign (pull0, pull1) te_b_net = te_b;
  sg13g2_ebufn_4 u0 (.Z(z), .A(a), .TE_B(te_b_net));

  always @(z) $display("%0s %0d %b", step, $rtoi(($realtime - start) * 1000 + 0.5), z);

  initial begin
    if ($value$plusargs("sdf=%s", sdf))
      $sdf_annotate(sdf, three_state_bench);

    // A PATH
    #1 step = "A_rise"; start = $realtime; a = 1;
    #1 step = "A_fall"; start = $realtime; a = 0;

    // TE_B PATH, A STEADY
    #1 step = "0z"; start = $realtime; te_b = 1;
    #1 step = "z0"; start = $realtime; te_b = 0;
    #1 step = "setup"; start = $realtime; a = 1;
    #1 step = "1z"; start = $realtime; te_b = 1;
    #1 step = "z1"; start = $realtime; te_b = 0;
    #1 step = "setup"; start = $realtime; a = 0;

    // TE_B PATH, A SWITCHING
    // Z goes 0 to 1 or 1 to 0 only when A switches. Icarus takes, entry by entry, the smallest
    // delay of the paths whose inputs had events in the latest time step. A switches one delta
    // after TE_B: in the same delta the bufif0 model passed A on before TE_B's event counted.
    #1 step = "01"; start = $realtime; strong = 0; #0 a = 1;
    #1 strong = 1;
    #1 step = "10"; start = $realtime; strong = 0; #0 a = 0;
    #1 strong = 1;
    #1 $display("end");
  end
endmodule
