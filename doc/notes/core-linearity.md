# Core: Gm linearity of the Krummenacher transconductor

The linearity figure is the largest deviation from the endpoint chord over a differential input of ±200 mV, normalized to full scale. The goal is 0.2 % at every corner, and the INL at n = 10 comes out near 512 times this figure in LSB.

## What we saw

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | Input W/L 4 at 2 uA per tail, degeneration wells on the pair sources | 9.4 % | 14 % | 6.6 % |
| 2 | Degeneration wells on the midpoint node | 3.5 % | | |
| 3 | Tails raised to 3 uA, input W/L 3 (12/4 um) | 2.3 % | 3.7 % | 1.5 % |
| 4 | Weaker second cell at 1 uA with crossed outputs | 0.45 % | 0.52 % | 0.59 % |

## Cause

In square law the Krummenacher cell gives i = k vid sqrt(Vov^2 - vid^2/4), because the midpoint between the two triode devices sags with the signal. The relative compression is about vid^2/(8 Vov^2), independent of the W/L ratio. The ratio only sets Gm. The headroom rule (input source at most vdd - 0.25 V at ss_cold with 0.5 V on the gate) limits Vov to about 0.25 V, so one cell cannot get below about 2 % over ±200 mV.

## Fix so far

A second, weaker cell (xmc1 to xmc4, a third of the tail current and a lower overdrive) is connected with its outputs crossed. It compresses sooner, and its subtracted current cancels most of the cubic term of the main cell. Its sizes came from a sweep over the three corners that kept Gm near 3.2 uS at tt. The cost is 2 uA.

## Still open

The figure is 0.24 to 0.58 % (tt, ss_cold, ff_hot 0.24, 0.58 and 0.36 %) since the degeneration devices became four units each (see core-offset.md), against the 0.2 % goal, so up to 3 LSB of INL at n = 10 remains. Mismatch also moves it (0.4 % to 2.4 % over eight seeds at tt), because an offset of several millivolts shifts the cancellation away from zero input. A finer cancellation would need a third term or a linearization that does not rely on the square law, for example source followers that hold the pair currents constant.
