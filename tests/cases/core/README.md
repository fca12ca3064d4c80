# Core cases

We use these inputs in the tests of the characteriser core and of the sigma and unseen gates.
All but truncated.out are written for these tests as text, and their numbers are made up. truncated.out is the
standard output of one of our own ngspice runs, a nand4_1 Monte Carlo deck with seed 7. We
removed its parameter section and cut it inside the t2 line. Nothing here is copied from a
shipped library.

| File | Used by | Holds |
|------|---------|-------|
| header_no_upper.lib | tests/test_kit.py | a small Liberty header without slew_upper_threshold_pct_rise |
| header_garbled.lib | tests/test_kit.py | the same header, complete, with a letter O in input_threshold_pct_rise |
| truncated.out | tests/test_simulate.py | ngspice output of one nand4_1 point, cut inside the t2 line |
| sigma_points.toml | tests/test_sigma.py | twelve points on the A1 arc of sg13g2_a221oi_1, three states on a 2 x 2 grid, with one early and late pair for the ratio |
| sigma_points_garbled.toml | tests/test_sigma.py | a points list with an unclosed string |
| sigma/nominal/sg13g2_a221oi_1.json | tests/test_sigma.py | the sigma axes of that grid |
| unseen/nominal/sg13g2_nand2_1.json | tests/test_unseen.py | made-up direct values a third into both intervals of a 2 x 2 grid |
| unseen/samples/sg13g2_nand2_1.tables.json | tests/test_unseen.py | three made-up samples per arc at the same point |

- The unseen values match the tables in tests/test_unseen.py, interpolated a third into both
  intervals, to five digits. The tests change one value at a time to cross a bound.
- The samples of the sigma gate are built by tests/test_sigma.py under a temporary folder, so
  each test can set its own sigma.
