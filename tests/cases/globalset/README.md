# Global set cases

We use these inputs in tests/test_globalset.py and tests/test_statistics.py.

| File | Used for |
|------|----------|
| nominal.sp, mismatch.sp | decks rendered from tests/cases/mismatch/cell.spice before the global model was added; today's nominal and mismatch decks must equal them, so that no cache key moves |
| kit/cornerMOSlv.lib | a made-up corner library in the kit's form: mos_tt, mos_tt_mismatch, mos_tt_stat, mos_ff, mos_ff_mismatch and an unknown mos_hot |
| kit/sg13g2_moslv_stat.lib | made-up gauss draws with num_sigmas = 2, the pmos one without the comma before num_sigmas as in the kit's pmos muew line |
| kit/sg13g2_moslv_parm.lib | made-up model factors; the rf model's factor differs, so that only the plain model is read |
| sg13g2_nand2_1.nominal.json | a made-up nominal result at the design point (0.2 ns, 0.01 pF) for the stage run with ngspice replaced |
| sg13g2_nand2_1.tables.json | made-up table samples at that point; B_Y_neg holds a failed sample |

No number here comes from a simulation. The test of the global sigma against the hand estimate uses round
windows and transitions above a nominal run's at nand4_1's design point.
