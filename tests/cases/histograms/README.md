# Histogram cases

We use these inputs in tests/test_histograms.py. `tree/` is laid out as the build folder that
`histograms.section` reads; the tests copy it to a temporary folder, since the section writes its
images beside the report.

| File | Holds |
|------|-------|
| tree/signoff/vaspread/report.json | signoff's arcs items of sg13g2_nand4_1 A-Y and sg13g2_a221oi_1 C1-Y (one conditional group of C1-Y too), one capacitance item and the reference item, cut from the report of the CI run of revision 3f4237d |
| tree/signoff/vaspread/models/reference.tt.csv | sixteen entries of the same two arcs; the numbers are made up, one of them past the bound |
| tree/report/unseen.json | the summary rows of the same two arcs from the same run |
| tree/report/sigma.json | the sigma rows of sg13g2_nand4_1 A_Y_neg only, so that the multi-state classes of that gate are empty |

The tests garble the report and the CSV in their copy, one change at a time.
