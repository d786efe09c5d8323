# Lane: decisions without bubble correction

The lane decided its bits with the two-tap DFE in Python on the raw thermometer codes, while the logic first replaces each thermometer bit by the majority of it and its neighbours (design review L19). The Python DFE also started with no history, where the RTL starts from two -1 decisions after reset. No test compared the two on codes with bubbles.

## Fix

The Python decision applies the same majority vote, with a set bit below threshold 0 and a clear bit above threshold 6, and starts from the RTL's reset history. A test runs `vibrad_decoder` and `vibrad_dfe` in Icarus on 384 codes (clean, with one bit flipped, and random) at six tap settings and finds the same decisions as Python. Without the vote 518 of the 2,304 decisions differ, and without the reset history the first symbol differs.
