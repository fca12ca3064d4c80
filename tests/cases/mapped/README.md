# Mapping cases

We use these inputs in tests/test_mapping.py. No number here comes from a simulation or
from the kit.

| File | Made by | Used for |
|------|---------|----------|
| cells.lib | written as text, made-up numbers | Yosys and ABC mapping of design.v in the test |
| design.v | written as text | design that ABC maps onto all five cells |
| five.v | written as text | netlist check: one instance of each of the five cells |

- cells.lib holds the five cells' names, pins and functions with round areas and 2x2
  delay tables that grow in a straight line with load. sg13g2_buf_8 has the weakest slope.
- design.v has an AOI output, a four-input NAND output, an inverted input and a strobe
  that gates sixteen data bits. One of them has scalar ports of its own
  (data_path, gated_path) so that the path gate can constrain it by name. The strobe's fan-out of sixteen is above the ten that
  ABC's `buffer` allows, so the mapping puts a sg13g2_buf_8 on it.
