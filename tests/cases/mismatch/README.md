# Mismatch cases

We use these inputs in tests/test_mismatch.py. All are written as text for these tests and no number here comes
from a simulation or from the kit.

| File | Used for |
|------|----------|
| kit/sg13g2_moslv_mismatch.lib | made-up `*_mm` values, each unlike the kit's, some with SPICE suffixes |
| kit/sg13g2_moslv_mod_mismatch.lib | the four agauss draws per device type in the kit's form |
| garbled/sg13g2_moslv_mismatch.lib | as kit/, with a letter after the pmos factuo value |
| missing/sg13g2_moslv_mismatch.lib | as kit/, without the nmos dl value |
| cell.spice | a made-up NOR2 with two nmos in parallel on A, a pmos with m=2 and a continued line |
