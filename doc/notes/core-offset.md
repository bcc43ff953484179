# Core: offset and common mode under mismatch

Mismatch in the kit's models is a Vth shift per device with sigma A/sqrt(W·L), where A is 3.4 mV·um for nfet_01v8, 5.5 for nfet_01v8_lvt, 5.9 for pfet_01v8 and 10.9 for pfet_01v8_lvt. Every current error at the fold nodes is divided by the net Gm of 3.2 uS, and the main cell alone has about 2.3 times that Gm because the opposing cell subtracts the rest. A Vth error in a 1 uA unit therefore shows up at the input two to four times larger.

The first cut gave Vnull from -26 to +33 mV over eight seeds at tt (sigma 25 mV), against a random budget of 1 mV sigma. Its output common mode spread from 0.82 to 0.91 V.

## Two offsets in one conversion

A shorted-input conversion counts the offset once in the input half of each period and once in the reference half, where the input is ±200 mV. If the transconductor is not odd about its null, the reference half sees a different offset. We measured it on the converter netlist with the outputs held at vcmo. The offset of the reference half is taken as -(I(+200 mV) + I(-200 mV))/2 divided by the chord Gm.

| Design | Seed | Vnull (mV) | Reference half (mV) | Code error (LSB) |
|---|---|---|---|---|
| First cut | 1 | -22.1 | -13.3 | 2 |
| First cut | 2 | -4.5 | -4.1 | 0 |
| First cut | 3 | +31.6 | +30.5 | 1 |
| Attempt 2 | 1 | +3.9 | +3.4 | 0 |
| Attempt 2 | 2 | -2.5 | -2.9 | 0 |
| Attempt 2 | 3 | +16.5 | +18.7 | 0 |

These two figures also give the measured codes exactly, so nothing else in the converter adds to the error at n = 6.

To find the devices behind it, we put a small voltage source in series with every gate and stepped each one by its own Vth sigma at tt. The triode degeneration devices (xm3, xm4, xmc3, xmc4, 2/1.95 um, 5.5 mV sigma each) do not move Vnull, because no current flows through them at zero input. They do make the degeneration asymmetric, so Gm differs between positive and negative inputs. Together they gave 4.2 mV sigma between the two offsets, out of 4.3 mV in all. The code error stays within 1 LSB while the difference is well under 6 mV.

## Attempts

| Attempt | Change | Vnull sigma | Difference of the two offsets, sigma | Result |
|---|---|---|---|---|
| 0 | First cut | 20 mV (25 mV over 8 seeds) | 4.3 mV | test_short fails, 2 LSB |
| 1 | Degeneration as 3 × 3 units of 2/1.95 um, tails on pfet_01v8 4/8 um, sinks 8/16 um, fixed output sources 24/12 um, pairs 24/8 and 18/8 um | 9.8 mV | 1.4 mV | Rout·C at ss_cold fell to 0.68 ms at the swing end, CMFB bench gave no usable loop gain |
| 2 | Degeneration as 2 × 2 units, tails and bias units on pfet_01v8 8/8 um, rest as in attempt 1 | 9.6 mV (8.5 mV over 8 seeds) | 2.1 mV | test_short passes, 0 LSB at all three seeds |

The sigmas in the first columns come from the gate-source sensitivity run at tt. The figures over eight seeds come from core_dc.

Attempt 1 taught us two things. Regular-Vt units on ib at 4/4 or 4/8 um deliver less current in the tails (Vsd about 0.38 V) than in the diode (1.3 V), through channel-length modulation at L = 4 um and Vdsat at W/L 0.5. At ss_cold this lifted the output common mode by 15 mV and Rout·C at the end of the swing fell to 0.65 to 0.75 ms. At 8/8 um the common mode moves by 7 mV and Rout·C stays at 1.5 ms or more. Nine triode units in series and parallel also left the AC matrix of the CMFB testbench ill-conditioned at ff_hot (the loop gain is noise from 2 kHz up), while four units behave. A single long device with the same W/L is not a way out, because it falls into another model bin and the Gm linearity at ss_cold rose to 2.1 %.

Attempt 2 keeps every other budget.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gm (uS) | 3.29 | 3.88 | 2.91 |
| Gm linearity (%) | 0.24 | 0.58 | 0.36 |
| K | 0.74 | 0.78 | 0.73 |
| Rout·C at balance / lowest over the swing (ms) | 4.7 / 2.7 | 4.8 / 1.5 | 3.6 / 2.9 |
| Output common mode (V) | 0.864 | 0.856 | 0.871 |
| CMFB phase margin (deg) | 77.7 | 82.1 | 72.8 |
| Core current (uA) | 21.8 | 21.4 | 22.0 |

Over eight seeds at tt the output common mode now spreads from 0.84 to 0.89 V and Rout·C over the swing stays above 1.29 ms. Conversions at ±180 mV give codes 3 and 60 with no error.

Note that the regular-Vt diode on ib_ota puts that pin at 0.35 V at ss_cold (0.81 V before). The bias cascode under it then has less than 0.1 V of Vds. The current stays within 0.1 % of the earlier value, but the margin in the bias block is small.

## Still open

The random offset is 8.5 mV sigma against 1 mV. What remains is spread over many devices. The two common-mode controlled output units (12/6 um, 4.3 mV each) are the largest. They cannot grow, because their gates are the second pole of the common-mode loop. The tails, sinks, fixed output sources and both pairs give 1.2 to 2.2 mV each. Reaching 1 mV by area alone would take about seventy times more area on each of these devices. An offset of this size is better removed at converter level, for example by swapping the input and output polarity between periods or by subtracting a measured offset.

## After the chop and the linearity resize

`make mismatch SEEDS=30 NETLIST=schematic` (2026-12-23, doc/notes/mismatch-record.md) read Vnull over 30 seeds at tt from core_dc: mean -0.63 mV, sigma 9.11 mV against the budget of 7.5 mV (aim 4). With the chop, all 90 conversions at -180, 0 and +180 mV were within 1 LSB, and the residual offset from the fractional code had a sigma of 0.51 mV. The largest offset, -20.7 mV, made one half of the conversion at -180 mV overrange and the state peak at 748 mV, though its code was still within 1 LSB. The raw offset stays on the open list; the remaining ways are larger fold sinks and output sources, which the CMFB poles limit, and dynamic element matching.
