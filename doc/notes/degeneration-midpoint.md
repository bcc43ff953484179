# Degeneration midpoints and the window edges

Each cell of the transconductor has its triode degeneration split at a midpoint, x in the main cell and xc in the opposing cell, and the wells of the degeneration units sit on that node. The DC voltage of a midpoint is an even function of the input. It equals the pair's source voltage at zero input and sags as the input grows. With the former sizes, core_dc's DC sweep at tt gave:

| Input (mV) | 0 | 120 | 200 |
|---|---|---|---|
| x, drop from 0 mV (mV) | 0 | 7.5 | 20.4 |
| xc, drop from 0 mV (mV) | 0 | 10.0 | 27.4 |

At every window edge the input jumps between the level v and one of the references at ±200 mV, so both midpoints must move. The charge that moves them comes through the triode channels from the two sources of the cell. With a large input the two channels conduct differently, so that charge is split unequally between the two sides and leaves a differential charge behind. Over a period it does not cancel, because the split going into the reference window is set by the reference and the split coming back is set by the level. What is left depends on the level in a way that is not linear, and that is most of the bow that the period bench measures (doc/notes/window-edges.md). The charge grows with the gate area on the midpoint. With the former sizes xc carried 37 um2 of gate a side and settled in about 80 ns.

We now keep the gate area on both midpoints small and retune the cancellation of the cubic term with the unit sizes:

| Devices | Former | Now |
|---|---|---|
| Main degeneration xm3, xm4 | four 1.37/1.52 um units a side, 2 in series by 2 in parallel (8.3 um2) | four 1.34/1.35 um units a side, same arrangement (7.2 um2), 1 to 1.5 um bin |
| Opposing degeneration xmc3, xmc4 | four 2.72/3.4 um units a side, 2 in series by 2 in parallel (37 um2) | two 1.42/3 um units in parallel a side (8.5 um2), 2 to 4 um bin |

Pairs, tails, currents and wells are unchanged, and so is the headroom at ss_cold (the input source at vdd - 0.269 V with 0.5 V on the gates). Gm stays within 1 % of its former value at every corner. Every unit sits inside one model bin. The parallel units let the drawn core place the opposing degeneration as A B B A in the shared well xc, with a dummy at each end.

The cancellation is steep in the opposing width: 3 % more W moves the odd-part figure by about 0.13 % at tt and 0.2 % at ss_cold. We set it so that tt and ff_hot sit near zero and ss_cold leans to the over-cancelled side at the ideal 2 uA of core_dc. Through the bias block the transconductor gets only 1.45 uA at ss_cold and compresses there (doc/notes/model-bench.md), so this lean pays off in the converter.

## Results on the schematic core

The present design and every candidate were run on a copy of the converter with the schematic core. "Edges alone" is the fractional error at n = 6 that the window edges add at +120 mV, from the period bench's table with and without the edge charges (the same reading as `fraction_error_120_lsb`, less its DC-only part). The odd part is gm_odd_lin_pct of core_dc at the ideal 2 uA.

| Design | Opposing units a side | Main units a side | Odd part tt, ss_cold, ff_hot (%) | Edges alone at +120 mV, tt and ss_cold (LSB) | INL at n = 10 tt, ss_cold, ff_hot (LSB) | INL on DC curves alone (LSB) | K of the model |
|---|---|---|---|---|---|---|---|
| Former | 4 x 2.72/3.4 | 4 x 1.37/1.52 | 0.132, 0.191, 0.116 | +0.148, +0.284 | 2.39, 6.75, 1.61 | 0.68, 3.11, 0.69 | 0.740, 0.623, 0.893 |
| 1 | 1 x 2.94/3 | 4 x 1.52/1.52 | 0.163, 0.206, 0.098 | +0.052, +0.123 | 1.47, 4.60, 1.46 | 0.83, 3.21, 0.51 | 0.736, 0.626, 0.880 |
| 2 | 2 x 1.56/3 | 4 x 1.6/1.52 | 0.133, 0.165, 0.099 | +0.065, +0.138 | 1.19, 4.21, 1.29 | 0.68, 2.58, 0.44 | 0.729, 0.623, 0.868 |
| 3 | 2 x 1.36/2.5 | 4 x 1.63/1.52 | 0.160, 0.159, 0.140 | +0.067, +0.137 | | | |
| 4 | 2 x 1.40/3 | 4 x 1.34/1.35 | 0.086, 0.152, 0.094 | +0.058, +0.123 | 1.47, 3.77, 1.41 | 0.43, 2.28, 0.38 | 0.745, 0.625, 0.898 |
| 5, kept | 2 x 1.42/3 | 4 x 1.34/1.35 | 0.071, 0.205, 0.054 | +0.059, +0.125 | 1.17, 3.38, 1.23 | 0.37, 1.90, 0.21 | 0.739, 0.621, 0.891 |

The commands, each on the copy of the design (2026-12-24):

```
signoff sim signoff/adc.toml core_dc --corner tt,ss_cold,ff_hot --schematic -j 3
signoff sim signoff/adc.toml period --corner tt --at vin_mv=120 --schematic -j 1
signoff sim signoff/adc.toml period --corner ss_cold --at vin_mv=120 --schematic -j 1
signoff sim signoff/adc.toml model_blocks --corner tt,ss_cold,ff_hot --schematic -j 3
```

The edges alone come from the period run's folder through benches/period.py: fraction_error_lsb() on its edge table, less the same with every edge charge set to zero, averaged over both chop states.

Candidate 1 replaced each opposing device by one unit of the same L bin and put the main units up to 1.52 um to hold Gm. It cut the edges by two thirds and the INL at every corner, but a single device cannot be drawn common-centroid unless it is split in halves, and halves of 1.47 um are another device in the model (narrow-width Vth), so the schematic would not be what is drawn. Candidate 2 is the split version, tuned again. Candidate 3 shortened the opposing units to 2.5 um and gained nothing at the edges (+0.067 and +0.137 LSB), so below about a quarter of the former area the opposing midpoint no longer sets the bow, and candidate 3 was not run further. The rest comes from the main midpoint and the pair sources. Candidate 4 moved the main units into the 1 to 1.5 um bin, the sizes of attempt 7 in core-linearity.md with 27 % more area per unit. Its edges fell by 10 %, but its DC curve leaned to the compressed side at tt and ff_hot, where the edges bow the same way. Candidate 5 adds 1.4 % to the opposing width. It keeps the edges of candidate 4 and has the lowest INL at every corner.

## Results on the extracted core

The same model bench on the drawn core (`signoff sim signoff/adc.toml model_blocks --corner tt,ss_cold,ff_hot`, 2026-12-24). The former row was run on a copy of the previous design and repeats the figures of the README's CI run.

| Design | INL at n = 10 tt, ss_cold, ff_hot (LSB) | INL on DC curves alone (LSB) | K of the model |
|---|---|---|---|
| Former | 2.94, 7.97, 1.81 | 0.69, 2.99, 0.69 | 0.649, 0.553, 0.771 |
| 2 | 1.10, 4.98, 0.97 | 0.70, 2.45, 0.45 | 0.644, 0.558, 0.753 |
| 5, kept | 1.32, 4.07, 1.26 | 0.38, 1.79, 0.20 | 0.652, 0.555, 0.773 |

Candidate 5 has the lower figure at ss_cold, the only corner where the 3 LSB row is missed, and it was kept, although candidate 2 reads lower at tt and ff_hot on the drawn core. With its drawn core `signoff run signoff/core.toml` ended SIGNOFF PASS, and the other figures of the core stay within their rows:

| Figure | Now, tt, ss_cold, ff_hot | Former |
|---|---|---|
| Odd part, core_dc (%) | 0.073, 0.214, 0.052 | 0.134, 0.198, 0.117 |
| Gm, core_dc (uS) | 3.39, 3.77, 3.11 | 3.37, 3.79, 3.10 |
| K, core_dc | 0.664, 0.676, 0.672 | 0.661, 0.677, 0.670 |
| CMFB phase margin (deg) | 78.9, 82.8, 74.5 | 78.9, 82.8, 74.5 |
| Conversion at +120 mV at ss_cold and ff_hot, code and fractional error (LSB) | 51 and +0.324, 51 and +0.177 | 51 and +0.535, 51 and +0.203 |

(`signoff sim signoff/adc.toml cmfb core_dc --corner tt,ss_cold,ff_hot` and `signoff sim signoff/adc.toml conversion --corner ss_cold,ff_hot --at vin_mv=120`; the former figures are those of the README's CI run.)

## Matching

Smaller degeneration units match worse. They do not move Vnull, because no current flows through them at zero input, but they tilt Gm between positive and negative inputs (doc/notes/core-offset.md). Over 30 mismatch seeds at tt, with a DC-only copy of core_dc and the kit's mismatch switched on:

| Design | Vnull sigma (mV) | Difference of the two offsets, sigma (mV) | Odd part, median and worst seed (%) |
|---|---|---|---|
| Former | 9.6 | 1.47 | 0.130, 0.185 |
| 2 | 8.3 | 1.87 | 0.126, 0.206 |
| 5, kept | 8.2 | 1.96 | 0.081, 0.143 |

The difference of the two offsets is (I(+200 mV) + I(-200 mV) - 2 I(0)) / 2 over the chord Gm. It grows by a third, and stays far below the 6 mV at which the code error of a shorted-input conversion reaches 1 LSB. The Vnull sigma does not depend on these devices, and its spread between the rows is that of 30 seeds.

## With the held bias

On the PTAT bias the INL at ss_cold was still 4.07 LSB against 3 LSB, about 1.8 LSB of it the DC curve, because the bias block gave the transconductor only 1.45 uA there (odd part 0.38 % at that current, from a DC-only copy of core_dc). The held bias (doc/notes/bias-held-current.md) gives it 2.01 uA, and with both changes and the model of the loop groups the INL at n = 10 is 1.12, 1.33 and 1.23 LSB at tt, ss_cold and ff_hot, 0.38, 1.09 and 0.24 LSB on the DC curves alone (doc/notes/window-edges.md). What is left of the edges comes from the main cell and the pairs, which take 20 to 33 ns to settle and are not changed here.
