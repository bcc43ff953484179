# The offset chop on three parts

The test-mode shorted conversion at n=6 and tt was run on the first three mismatch seeds twice: with chop_en high (the test_short row) and with chop_en low (the test_short_unchopped bench, which has no row). Both decks draw the same mismatch, because the core is the first instance in each. Vnull is the null input of the direct state, and the chopped state nulls at exactly -Vnull on the DC bench, because neither crossing carries a DC error with the outputs held.

`signoff sim signoff/adc.toml test_short --corner tt` and `signoff sim signoff/adc.toml test_short_unchopped --corner tt --samples 3`, extracted core with the rest as schematic:

| Seed | Vnull (mV) | Code, chop off | Predicted, chop off | Code, chop on | Predicted, chop on | Residual offset, chop on (mV) |
|---|---|---|---|---|---|---|
| 1 | -10.83 | 35 | 35 | 32 | 31 | +0.72 |
| 2 | +1.95 | 31 | 31 | 32 | 31 | +0.51 |
| 3 | +3.89 | 30 | 30 | 31 | 32 | -0.44 |

A perfect part reads 32. Without the chop the offset counts twice and seed 1 reads 35. With the chop every seed reads 31 or 32, and the residual offset from the fractional code (benches/conversion_fraction.py) is under 1 mV.

With the chop, a shorted input sits exactly on the edge between codes 31 and 32, and so does the prediction from the DC bench. Which side each lands on is decided by a few hundred microvolts of residual, so an error of 1 LSB is the normal result of this row and says nothing about the part. The residual offset is the useful figure.

The seeds of the first cut do not draw the same devices any more, because the netlist changed. Its third seed (Vnull +16.6 mV, code 26) has no counterpart here. The largest offset among the new three is seed 1, which reads 35 without and 32 with the chop.
