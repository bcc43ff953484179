Written by tools/mismatch_record.py from the runs of `make mismatch SEEDS=2`.

# Conversion under mismatch

The chop cancels the transconductor's offset in the code but not in the input range, so we convert at n = 6 at tt with chop_en high over 2 fixed mismatch seeds at -180, 0 and +180 mV, and read the raw offset Vnull of each seed from the core_dc bench. The core is the first instance in both decks, so seed k of core_dc draws the same core as seed k of the conversion. The fraction error is the fractional code from the final state less the ideal fraction, and one LSB is 6.25 mV.

## Results

| Figure | Value | Budget | State |
|---|---|---|---|
| Seeds with all three inputs within 1 LSB | 2 of 2 | every seed | met |
| Vnull mean over 2 seeds (mV) | -4.24 | | |
| Vnull sigma over 2 seeds (mV) | 8.73 | under 7.5, aim 4 | missed |
| Residual offset, mean fraction error at 0 mV over 2 seeds | +0.101 LSB (+0.63 mV) | | |
| Residual offset sigma (mV) | 0.15 | under 1 | met |
| Input range at n = 10, ±(200 mV - 2 x 3 sigma of Vnull) (mV) | ±147.6 | | |
| Largest peak state abs(intp - intn) (mV) | 298 | under 500 | met |

Sigmas are sample standard deviations over the seeds that gave a value. A run that failed or left a figure out counts as a miss, never as a pass.

## Misses

None. Every conversion gave its figures and a code within 1 LSB.

## Seeds

| Seed | Vnull (mV) | Code error -180 mV (LSB) | Code error +0 mV (LSB) | Code error +180 mV (LSB) | Fraction error -180 mV (LSB) | Fraction error +0 mV (LSB) | Fraction error +180 mV (LSB) | Peak state (mV) |
|---|---|---|---|---|---|---|---|---|
| 1 | -10.41 | 0 | 0 | 0 | -0.086 | +0.117 | +0.118 | 274 |
| 2 | +1.94 | 0 | 0 | 0 | -0.040 | +0.084 | +0.051 | 298 |
