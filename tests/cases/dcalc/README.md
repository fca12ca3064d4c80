# report_dcalc cases

We use these inputs in tests/test_dcalc.py.

| File | Made by | Holds |
|------|---------|-------|
| nand4.v | written as text | one sg13g2_nand4_1 between ports |
| nand4.txt | OpenSTA 3.1.0 running sta/dcalc.tcl | the result of the report_dcalc gate on nand4.v with lib/vaspread_typ_1p20V_25C.lib, both cases and both modes |

- nand4.txt is the file the gate writes as build/dcalc/sta.txt, unedited: the run of
  `python -m vaspread.checks.dcalc lib/vaspread_typ_1p20V_25C.lib tests/cases/dcalc/nand4.v one_nand4`.
  The tests cut a line or change a unit in memory.
- Remake it when sta/dcalc.tcl or the sample Liberty changes, and check that the tests still
  find the lines they edit.
