# SDF and Verilog model case

A hand-made cell whose inputs are positive unate in some states and negative in others, so that
the models and SDF files carry their edge forms. `python -m vaspread.checks.sdf case` writes its
views into build/sdf_case/ and checks them; tests/test_sdf.py and tests/test_verilog.py use it too.

| File | Made by | Holds |
|------|---------|-------|
| reduced/case_xnor2_1.json | a short script, made-up numbers | a reduced result in the reduce stage's form: Y = !(A^B), arcs A_Y_pos, A_Y_neg, B_Y_pos, B_Y_neg, one state each |
| nominal/case_xnor2_1.json | written as text | only `sigma_axes`, the 5-point LVF axes; the design point is their index 2 (0.2 ns, 0.02 pF) |
| case.lib | `vaspread.liberty.write` of the reduced result, with the kit's header, library vaspread_case_sdf | the Liberty OpenSTA reads |
| design.v | written as text | top case_design: x1 and x2 share inputs a and b, x1 drives port y, x2 the inputs of x3 and x4 |

- Nominal delay of each arc and edge: base + 0.12 s + 1.6 c + 0.5 s c + 0.02 sqrt(s), in ns for slew s
  in ns and load c in pF, with base 30 and 45 ps (A_Y_pos rise and fall), 60 and 75 ps (A_Y_neg),
  35 and 50 ps (B_Y_pos), 65 and 80 ps (B_Y_neg). Sample mean 1.01 times nominal, sigma 4% of
  nominal plus 0.5 ps. So A rising and falling with B high and low give four distinct triples.
- Nominal axes have 9 points, the LVF axes every other one of them.
- Remake case.lib when the Liberty writer changes.

## Formats

These are the files the writers make; the Icarus gate reads them as they are.

**Verilog model**, build/verilog/CELL.v (the verilog stage) and build/sdf_case/case_xnor2_1.v:

    `timescale 1ns/1ps
    module CELL (Y, A, B);          // outputs, then inputs in the catalog's order
      output Y;
      input A;
      input B;
      assign Y = ~(A & B);          // the catalog's function in Verilog operators ~ & | ^
      specify
        (A => Y) = (0.071:0.078:0.086, 0.062:0.068:0.074);
        (posedge A => (Y : A)) = (RISE, FALL);
        (negedge A => (Y : A)) = (RISE, FALL);
      endspecify
    endmodule

A unate input has one `(A => Y)` path. An input with both senses has the two edge paths and no
other: the posedge path's rise is the positive arc's cell_rise and its fall the negative arc's
cell_fall; the negedge path's rise is the negative arc's cell_rise and its fall the positive arc's
cell_fall. Each triple is min:typ:max in ns to 3 decimals (1 ps) at the cell's design point:
min the early state's mean less three sigma, typ the default group's nominal, max the late
state's mean plus three sigma (`vaspread.triples`).

**SDF**, build/sdf/mapped_design.sdf and build/sdf/mapped_design.instance.sdf (`python -m
vaspread.sdf`), build/sdf_case/case_design.sdf and case_design.instance.sdf:

    (DELAYFILE
     (SDFVERSION "3.0")
     (DESIGN "mapped_design")
     (VENDOR "vaspread")
     (PROGRAM "vaspread.sdf design point")
     (DIVIDER /)
     (TIMESCALE 1ns)
     (CELL
      (CELLTYPE "sg13g2_inv_1")
      (INSTANCE u0)
      (DELAY
       (ABSOLUTE
        (IOPATH A Y (0.070:0.079:0.079) (0.063:0.073:0.075))
        (IOPATH (posedge A) Y (RISE) (FALL))
       )
      )
     )
    )

One CELL per instance, in the order of the instance names; the first triple is the output's
rise, the second its fall, chosen as in the model. No COND, no INTERCONNECT, no top-level CELL.
TOP.sdf holds each cell's design-point triples, the same numbers as its model. TOP.instance.sdf
holds each arc's triple at the slew and load that OpenSTA's report_dcalc -max gives for that
arc of that instance, with set_input_transition 0.1 on all inputs and set_load 0.01 on all
outputs (ns, pF); off the grid the three tables are interpolated bilinearly (`vaspread.sdf.triple_at`).
