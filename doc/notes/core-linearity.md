# Core: Gm linearity of the Krummenacher transconductor

The converter chops the transconductor once per conversion, so the even part of the Gm curve cancels and only the odd part counts. With I(v) the differential output current at a differential input v (outputs held at the common mode), the odd part is Iodd(v) = (I(v) - I(-v))/2. The figure is the largest deviation of Iodd(v)/Iodd(200 mV) from v/200 mV over 0 < v ≤ 200 mV, in percent. The budget is 0.39 % at every corner, with 0.29 % as the aim, and the INL at n = 10 comes out near 512 times this figure in LSB. core_dc prints it as gm_odd_lin_pct. Without mismatch the curve is exactly odd, so gm_lin_pct (the full curve against its endpoint chord) gives the same number.

## What we saw

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | Input W/L 4 at 2 uA per tail, degeneration wells on the pair sources | 9.4 % | 14 % | 6.6 % |
| 2 | Degeneration wells on the midpoint node | 3.5 % | | |
| 3 | Tails raised to 3 uA, input W/L 3 (12/4 um) | 2.3 % | 3.7 % | 1.5 % |
| 4 | Weaker second cell at 1 uA with crossed outputs | 0.45 % | 0.52 % | 0.59 % |

## Cause

In square law the Krummenacher cell gives i = k vid sqrt(Vov^2 - vid^2/4), because the midpoint between the two triode devices sags with the signal. The relative compression is about vid^2/(8 Vov^2), independent of the W/L ratio. The ratio only sets Gm. The headroom rule (input source at most vdd - 0.25 V at ss_cold with 0.5 V on the gate) limits Vov to about 0.25 V, so one cell cannot get below about 2 % over ±200 mV.

## The opposing cell

A second, weaker cell (xmc1 to xmc4, a third of the tail current and a lower overdrive) is connected with its outputs crossed. It compresses sooner, and its subtracted current cancels most of the cubic term of the main cell. The cost is 2 uA.

## Balancing the cancellation over the corners

After the degeneration devices became four units each (see core-offset.md), the figure was 0.24 % at tt but 0.58 % at ss_cold. The residual had opposite signs at the two ends of the corner range. At ff_hot and tt the curve was over-cancelled (Iodd(v)/Iodd(200 mV) up to 0.36 % below the line near 100 mV), while at ss_cold it compressed (0.58 % above the line at 150 mV). A change of the W/L ratios alone moves all three corners the same way, so it can only trade tt and ff_hot against ss_cold.

What moves with the corner is the gap between the Vth of the short triode units and that of the long input pair. The units see the same gate and source as their pair, but sit 35 to 65 mV lower in Vth, depending on their L and model bin. The pair overdrive falls from 0.27 V at ff_hot to 0.17 V at ss_cold, so the excess overdrive of the units, and with it the effective degeneration of each cell, changes with the corner. Shorter units in the main cell and longer units in the opposing cell made the cubic terms of the two cells track each other. We found the sizes with a sweep of the four W/L pairs at the three corners, using a DC-only copy of core_dc.

| Attempt | Change | Odd-part figure tt, ss_cold, ff_hot (%) | Gm at tt (uS) | K tt, ss_cold, ff_hot | Lowest Rout·C (ms) | Vnull sigma, 30 seeds (mV) |
|---|---|---|---|---|---|---|
| Start | Pairs 24/8 and 18/8 um, units 2/1.95 and 2/1.9 um | 0.24, 0.58, 0.36 | 3.29 | 0.72, 0.77, 0.71 | 2.6, 1.5, 2.8 | 9.4 |
| 5 | Pairs 23/8 and 14/8 um, units 1.55/1.52 and 1.99/1.98 um (same bins) | 0.21, 0.25, 0.23 | 3.38 | 0.74, 0.76, 0.75 | 2.6, 1.5, 2.8 | 9.2 |
| 6 | As 5, units 1.37/1.52 um in the main cell and 2.72/3.4 um (2 to 4 um bin) in the opposing cell | 0.13, 0.19, 0.12 | 3.37 | 0.74, 0.75, 0.76 | 2.7, 1.6, 2.9 | 9.1 |
| 7 | As 5, units 1.05/1.35 um (1 to 1.5 um bin) in the main cell and 2.25/3.6 um in the opposing cell | 0.12, 0.18, 0.11 | 3.35 | 0.74, 0.73, 0.77 | 2.7, 1.6, 2.9 | 9.1 |
| 8 | As 6, units 1.34/1.35 um (1 to 1.5 um bin) in the main cell and two 1.42/3 um units in parallel a side in the opposing cell | 0.07, 0.21, 0.05 | 3.39 | 0.75, 0.76, 0.78 | 2.6, 1.5, 2.8 | 8.2 |

The Vnull sigma comes from the same 30 mismatch seeds at tt for every row (the first eight give 8.5 mV at the start, as in core-offset.md). In all four rows the output common mode stays at 0.856 to 0.871 V, the core current at 22.1 to 22.8 uA and the CMFB phase margin at 77.7, 82.1 and 72.8 degrees (tt, ss_cold, ff_hot). The input source sits at vdd - 0.269 V at ss_cold with both gates at 0.5 V (0.273 V at the start).

Attempt 5 kept every unit in its bin. The smaller opposing pair raises its overdrive, and the shorter main units widen their Vth gap, which brought the three corners to within 0.04 % of each other. Gm was kept near 3.4 uS so that K sits near 0.75 at tt and the offset, which every fold-node error reaches divided by Gm, does not grow. Attempt 6 moved the opposing units into the 2 to 4 um bin, where their Vth gap to the pair is 35 mV at every corner, against 50 to 63 mV for the main units. Attempt 7 moved the main units into the 1 to 1.5 um bin. It gains less than 0.01 % at ss_cold, and the 1.05/1.35 um units match worse. Over the 30 seeds the odd-part figure at tt reached 0.26 % with attempt 7, against 0.20 % with attempt 6.

Attempt 8 replaced attempt 6 because the gate area on the degeneration midpoints sets the charge of every window edge (doc/notes/degeneration-midpoint.md). It leans to the over-cancelled side at ss_cold with the ideal 2 uA, which offsets the compression that the 1.45 uA of the bias block gives there. Its Vnull sigma comes from a DC-only copy of core_dc over 30 other seeds, where the former sizes gave 9.6 mV.

We kept attempt 6. Over the 30 seeds its odd-part figure at tt has a median of 0.14 % (0.25 % at the start). Over ten seeds at ss_cold the median is 0.24 % and the worst seed 0.29 % (0.57 % and 0.64 % at the start). With the chop crossings of the current core, core_dc gives K of 0.75, 0.76 and 0.78 for attempt 6, and the other figures do not change. Conversions at +180 mV give 1 LSB of code error at ss_cold (0.29 LSB from the fractional code, 0.37 LSB with the former sizes) and none at ff_hot.

## Still open

The residual at ss_cold is now of fifth order (0.19 % below the line near 50 mV and 0.18 % above it near 175 mV), so a change of the cubic cancellation no longer lowers it. The worst corner gives about 1 LSB of INL at n = 10. The unit sizes sit inside their model bins (L from 1.5 to 2 um in the main cell and 2 to 4 um in the opposing cell), and a unit that crosses into the next bin changes the figure at ss_cold by up to 0.1 %.
