Written by tools/mismatch_record.py from the runs of `make mismatch SEEDS=30 NETLIST=schematic`.

# Conversion under mismatch

The chop cancels the transconductor's offset in the code but not in the input range, so we convert at n = 6 at tt with chop_en high over 30 fixed mismatch seeds at -180, 0 and +180 mV, and read the raw offset Vnull of each seed from the core_dc bench. The core is the first instance in both decks, so seed k of core_dc draws the same core as seed k of the conversion. Netlist: every block as schematic: the core's devices are those of the drawn core with their own mismatch draws and its wiring capacitance is left out. The fraction error is the fractional code from the final state less the ideal fraction, and one LSB is 6.25 mV.

## Results

| Figure | Value | Budget | State |
|---|---|---|---|
| Seeds with all three inputs within 1 LSB | 30 of 30 | every seed | met |
| Vnull mean over 30 seeds (mV) | -0.63 | | |
| Vnull sigma over 30 seeds (mV) | 9.11 | under 7.5, aim 4 | missed |
| Residual offset, mean fraction error at 0 mV over 30 seeds | -0.017 LSB (-0.11 mV) | | |
| Residual offset sigma (mV) | 0.51 | under 1 | met |
| Input range at n = 10, ±(200 mV - 2 x 3 sigma of Vnull) (mV) | ±145.3 | | |
| Largest peak state abs(intp - intn) (mV) | 748 | under 500 | missed |

Sigmas are sample standard deviations over the seeds that gave a value. A run that failed or left a figure out counts as a miss, never as a pass.

## Misses

None. Every conversion gave its figures and a code within 1 LSB.

## Seeds

| Seed | Vnull (mV) | Code error -180 mV (LSB) | Code error +0 mV (LSB) | Code error +180 mV (LSB) | Fraction error -180 mV (LSB) | Fraction error +0 mV (LSB) | Fraction error +180 mV (LSB) | Peak state (mV) |
|---|---|---|---|---|---|---|---|---|
| 1 | +3.72 | 0 | 1 | 0 | -0.097 | -0.082 | +0.110 | 352 |
| 2 | -2.16 | 0 | 1 | 0 | -0.097 | -0.084 | +0.102 | 360 |
| 3 | +15.64 | 0 | 1 | 0 | -0.065 | -0.070 | +0.238 | 491 |
| 4 | +2.53 | 0 | 0 | 0 | -0.111 | +0.089 | +0.104 | 360 |
| 5 | -9.18 | 0 | 0 | 0 | -0.156 | +0.079 | +0.118 | 309 |
| 6 | -7.04 | 0 | 1 | 0 | -0.110 | -0.081 | +0.112 | 338 |
| 7 | +7.83 | 0 | 0 | 0 | -0.121 | +0.085 | +0.113 | 328 |
| 8 | +7.66 | 0 | 0 | 0 | -0.125 | +0.081 | +0.141 | 354 |
| 9 | -2.03 | 0 | 1 | 0 | -0.121 | -0.088 | +0.125 | 340 |
| 10 | -20.70 | 1 | 1 | 0 | -0.272 | -0.088 | +0.045 | 748 |
| 11 | -13.95 | 0 | 1 | 0 | -0.234 | -0.087 | +0.122 | 441 |
| 12 | -5.13 | 0 | 0 | 0 | -0.111 | +0.067 | +0.093 | 343 |
| 13 | +3.79 | 0 | 1 | 0 | -0.125 | -0.087 | +0.127 | 345 |
| 14 | +8.99 | 0 | 1 | 0 | -0.098 | -0.080 | +0.121 | 320 |
| 15 | -7.82 | 0 | 1 | 0 | -0.130 | -0.091 | +0.108 | 337 |
| 16 | -3.19 | 0 | 1 | 0 | -0.109 | -0.078 | -0.037 | 365 |
| 17 | -17.04 | 0 | 1 | 0 | -0.223 | -0.102 | +0.094 | 422 |
| 18 | +1.58 | 0 | 0 | 0 | -0.097 | +0.077 | +0.092 | 341 |
| 19 | +7.57 | 0 | 1 | 0 | -0.092 | -0.070 | -0.054 | 349 |
| 20 | +10.80 | 0 | 1 | 0 | -0.093 | -0.067 | +0.189 | 435 |
| 21 | +17.06 | 0 | 0 | 0 | -0.076 | +0.101 | +0.196 | 424 |
| 22 | -9.24 | 0 | 0 | 0 | -0.162 | +0.079 | +0.130 | 315 |
| 23 | -1.19 | 0 | 1 | 0 | -0.111 | -0.082 | +0.113 | 365 |
| 24 | -8.52 | 0 | 0 | 0 | -0.159 | +0.086 | +0.136 | 313 |
| 25 | +10.15 | 0 | 1 | 0 | -0.121 | -0.084 | +0.131 | 306 |
| 26 | -5.54 | 0 | 1 | 0 | -0.128 | -0.082 | +0.122 | 337 |
| 27 | +0.68 | 0 | 0 | 0 | -0.131 | +0.069 | +0.115 | 337 |
| 28 | -5.01 | 0 | 0 | 0 | -0.133 | +0.081 | +0.126 | 352 |
| 29 | -0.23 | 0 | 1 | 0 | -0.099 | -0.077 | +0.081 | 345 |
| 30 | +1.13 | 0 | 0 | 0 | -0.095 | +0.062 | +0.070 | 349 |
