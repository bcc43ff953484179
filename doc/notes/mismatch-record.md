Written by tools/mismatch_record.py from the runs of `make mismatch SEEDS=30 (its two signoff sim commands, core_dc with --at dem_state=0,1)`.

# Conversion under mismatch

The chop cancels the transconductor's offset in the code but not in the input range, so we convert at n = 6 at tt with chop_en high over 30 fixed mismatch seeds at -180, 0 and +180 mV, and read the raw offset Vnull of each seed from the core_dc bench, as the mean of its two dem states where core_dc ran in both. The core is the first instance in both decks, so seed k of core_dc draws the same core as seed k of the conversion. Netlist: the core extracted from its layout, the rest as schematic. The fraction error is the fractional code from the final state less the ideal fraction, and one LSB is 6.25 mV.

## Results

| Figure | Value | Budget | State |
|---|---|---|---|
| Seeds with all three inputs within 1 LSB | 30 of 30 | every seed | met |
| Vnull mean over 30 seeds (mV) | -0.45 | | |
| Vnull sigma over 30 seeds (mV) | 6.05 | under 4, aim 3 | missed |
| Residual offset, mean fraction error at 0 mV over 30 seeds | +0.060 LSB (+0.37 mV) | | |
| Residual offset sigma (mV) | 0.67 | under 1 | met |
| Input range at n = 10, ±(200 mV - 2 x 3 sigma of Vnull) (mV) | ±163.7 | | |
| Largest peak state abs(intp - intn) (mV) | 407 | under 500 | met |

Sigmas are sample standard deviations over the seeds that gave a value. A run that failed or left a figure out counts as a miss, never as a pass.

## Misses

None. Every conversion gave its figures and a code within 1 LSB.

## Seeds

| Seed | Vnull (mV) | Vnull, dem low and high (mV) | Code error -180 mV (LSB) | Code error +0 mV (LSB) | Code error +180 mV (LSB) | Fraction error -180 mV (LSB) | Fraction error +0 mV (LSB) | Fraction error +180 mV (LSB) | Peak state (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | +9.94 | +21.47 and -1.59 | 0 | 1 | 0 | -0.080 | -0.061 | +0.159 | 279 |
| 2 | +3.34 | -4.60 and +11.28 | 0 | 0 | 0 | -0.119 | +0.172 | +0.148 | 295 |
| 3 | -10.13 | -21.28 and +1.03 | 0 | 0 | 0 | -0.101 | +0.125 | +0.148 | 284 |
| 4 | +13.23 | +25.78 and +0.67 | 0 | 0 | 0 | +0.033 | +0.165 | +0.315 | 407 |
| 5 | -1.69 | +5.58 and -8.95 | 0 | 1 | 1 | -0.091 | -0.085 | +0.197 | 300 |
| 6 | -4.09 | -4.01 and -4.16 | 0 | 1 | 0 | -0.109 | -0.122 | +0.177 | 286 |
| 7 | -5.31 | -9.03 and -1.58 | 0 | 0 | 0 | -0.085 | +0.103 | +0.101 | 320 |
| 8 | +2.19 | +2.92 and +1.46 | 0 | 0 | 0 | -0.061 | +0.113 | +0.103 | 290 |
| 9 | -13.14 | -5.48 and -20.79 | 0 | 0 | 0 | -0.137 | +0.097 | +0.123 | 287 |
| 10 | +3.43 | -2.73 and +9.59 | 0 | 0 | 0 | -0.118 | +0.156 | +0.130 | 316 |
| 11 | -1.39 | -6.32 and +3.53 | 0 | 1 | 0 | -0.054 | -0.098 | +0.140 | 328 |
| 12 | -4.69 | +5.79 and -15.17 | 0 | 0 | 0 | -0.053 | +0.115 | +0.128 | 294 |
| 13 | -3.95 | -9.98 and +2.09 | 0 | 0 | 0 | -0.105 | +0.112 | +0.113 | 301 |
| 14 | +3.48 | +2.64 and +4.31 | 0 | 1 | 0 | -0.086 | -0.044 | +0.169 | 308 |
| 15 | +0.16 | +5.42 and -5.09 | 0 | 0 | 1 | -0.123 | +0.136 | +0.174 | 290 |
| 16 | +0.92 | -1.76 and +3.60 | 0 | 0 | 0 | -0.098 | +0.142 | +0.153 | 327 |
| 17 | +3.99 | +2.30 and +5.68 | 0 | 1 | 0 | -0.076 | -0.053 | +0.163 | 289 |
| 18 | +0.82 | +2.08 and -0.44 | 0 | 0 | 0 | -0.083 | +0.138 | +0.102 | 324 |
| 19 | -3.37 | +0.06 and -6.80 | 0 | 0 | 0 | -0.099 | +0.099 | +0.175 | 266 |
| 20 | +1.49 | +2.72 and +0.27 | 0 | 0 | 0 | +0.121 | +0.146 | +0.117 | 292 |
| 21 | +1.08 | -2.72 and +4.88 | 0 | 0 | 0 | -0.076 | +0.141 | +0.116 | 319 |
| 22 | +7.55 | +5.46 and +9.64 | 0 | 0 | 0 | -0.099 | +0.133 | +0.134 | 295 |
| 23 | -5.23 | -2.25 and -8.21 | 0 | 1 | 0 | -0.073 | -0.119 | +0.183 | 287 |
| 24 | -10.79 | -20.55 and -1.03 | 0 | 0 | 0 | +0.029 | +0.116 | +0.128 | 322 |
| 25 | +1.33 | +2.23 and +0.43 | 0 | 0 | 0 | -0.129 | +0.142 | +0.154 | 311 |
| 26 | -2.12 | -10.14 and +5.90 | 0 | 1 | 0 | -0.096 | -0.123 | +0.134 | 323 |
| 27 | +1.70 | -3.42 and +6.82 | 0 | 0 | 0 | -0.129 | +0.142 | +0.137 | 303 |
| 28 | +5.63 | +17.76 and -6.50 | 0 | 1 | 0 | -0.066 | -0.044 | -0.037 | 318 |
| 29 | -10.60 | -10.91 and -10.29 | 0 | 1 | 0 | -0.107 | -0.098 | +0.098 | 318 |
| 30 | +2.67 | +5.44 and -0.09 | 0 | 0 | 0 | -0.135 | +0.154 | +0.141 | 305 |
