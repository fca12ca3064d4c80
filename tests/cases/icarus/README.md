# Icarus gate cases

We use these inputs in tests/test_icarus.py and in `python -m vaspread.checks.icarus --case
tests/cases/icarus`. No number here comes from a simulation or from the kit.

| File | Made by | Used for |
|------|---------|----------|
| sg13g2_nand2_1.v | written as text, made-up triples | a unate two-input model: one path per input |
| sg13g2_xnor2_1.v | written as text, made-up triples | a non-unate model: a posedge and a negedge path per input |
| design.v | written as text | two instances, u0 (nand2_1) driving u1 (xnor2_1) |
| design.sdf | written as text, made-up triples | SDF 3.0 of design.v, edge-qualified IOPATHs on u1 |

- The files follow the formats of build/verilog/CELL.v and build/sdf/*.sdf: `timescale 1ns/1ps,
  triples in ns with three decimals, the rise triple first, no COND.
- Every triple of the xnor2_1 model and of u1 differs from the others, so that A rising with B
  high, A rising with B low, A falling with B high and A falling with B low give four different
  output delays, at min, typ and max. The SDF triples differ from the models' too, so a delay
  that the SDF did not reach would show.
- The case mode takes design.v as the netlist, the other .v files as models and every .sdf.
