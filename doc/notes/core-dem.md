# Core: dynamic element matching of the fold sinks and output sources

The fold sinks (xmn1a-f, xmn2a-f) and the output sources (xmp1a/b, xmp2a/b) no longer drain straight onto the sources of their cascodes. Each group drains onto a node of its own (sink1, sink2, source1, source2), and a crossing of four switches joins these nodes to g1/g2 and t1/t2. With dem low sink1 feeds g1 and source1 feeds t1, as before. With dem high the sides swap, so the current mismatch of these devices reaches the integrator with the opposite sign in every other period and cancels over two. The crossing and its drivers are cells/dem.spice, instantiated at the end of the OTA. The core gets one more port, dem, right after chop, and so does the converter netlist.

| Device | Size (um) | Reason |
|---|---|---|
| xsink_s1, xsink_s2, xsink_x1, xsink_x2 | nfet_01v8 1/0.15 | 7 mV at 6 uA at ss_cold, out of the 0.23 V that the sinks keep |
| xsource_s1, xsource_s2, xsource_x1, xsource_x2 | pfet_01v8 1/0.15 | 18 mV at 2 uA at ss_cold. Kept small, because their capacitance on source1 and source2 carries charge from t1 to t2 at every swap |
| xdly1, xdly2 | inverters, nfet 0.42/0.15, pfet 0.84/0.25 | the delay from dem to late, which sets the overlap |
| NAND (straight), NOR (crossed_b) | nfet 1.68/0.15 and 0.84/0.15, pfet 1.68/0.25 and 3.36/0.25 | four switch gates and 20 to 25 fF of wire each |
| xsinv, xxinv (straight_b, crossed) | nfet 0.84/0.15, pfet 1.68/0.25 | as above |

The swap is make-before-break. We form straight = NOT(dem AND late) and crossed = dem OR late, where late is dem after two inverters. At either edge of dem the new connection therefore closes before the old one opens, and the drain of a current source never floats. Each of g1, g2, t1 and t2 sees one straight and one crossed switch, so the charge of the switch that opens and of the one that closes land on the same node and both sides get the same. The input pairs, tails and cascodes stay unswapped.

## Overlap and leak

While both switch pairs are on, t1 and t2 are shorted. At a state other than zero t1 - t2 follows the output, so every swap moves charge from the higher output to the lower one, and the swap acts as a resistor beside Rout (finding 14 of the design review). We keep the overlap short and measure what it costs. The leak bench (benches/dem_leak.sp) holds intp - intn at a state with a clamp until 2.9 us, with the common mode and the inner nodes settled, and then lets the integrator run at zero differential input with ideal bias currents, as core_dc does. dem toggles every 1 us from a 1 ns edge through 500 ohm. The state is read in the middle of a period at 4.5 us and 12.5 us, four whole dem cycles apart. The zero state runs first, and its drift is an offset, not a leak, so the other states are read against it. Rout·C is the mean state over its rate of decay, and the leak is C times half that rate, per side, with C the four MIM units. The overlap bench (benches/dem_overlap.sp) reads the overlap at each edge as the time between the mid-supply crossings of the new switch's gate and the old one's.

Both run on the extracted core with `make dem-leak`, which is

```
signoff sim signoff/adc.toml dem_leak --corner tt,ss_cold,ff_hot --at dem_toggles=0,1 -j 3 --out build/dem-leak
signoff sim signoff/adc.toml dem_overlap --corner tt,ss_cold,ff_hot -j 3 --out build/dem-overlap
```

| Corner | Overlap, sinks (ns) | Overlap, sources (ns) | Rout·C at ±0.5 / ±0.4 / ±0.2 V, dem held low (ms) | Rout·C at ±0.5 / ±0.4 / ±0.2 V, dem toggling (ms) | Leak at +0.4 V, dem toggling (nA a side) | Offset drift, dem toggling (nA a side) |
|---|---|---|---|---|---|---|
| tt | 0.41 to 0.86 | 0.54 to 0.89 | 4.37 / 4.69 / 4.93 | 2.21 / 2.40 / 2.54 | -0.169 | -0.052 |
| ss_cold | 0.81 to 1.47 | 0.93 to 1.55 | 3.53 / 4.18 / 4.72 | 1.87 / 2.25 / 2.57 | -0.204 | -0.052 |
| ff_hot | 0.25 to 0.61 | 0.37 to 0.61 | 3.78 / 3.88 / 3.97 | 1.97 / 2.03 / 2.08 | -0.176 | -0.052 |

The states are differential (intp - intn), and the bench runs them from -0.5 to +0.5 V, a little past the ±0.4 V that the budget is read over. The swap about halves Rout·C. Its lowest figure over ±0.4 V is 2.03 ms at ff_hot, twice the 1 ms budget, and 1.87 ms at ±0.5 V at ss_cold. The leak at -0.4 V equals that at +0.4 V within 0.2 %. These are chord figures (the state over its decay). The slope between ±0.4 and ±0.5 V at ss_cold gives 1.12 ms with dem toggling and 2.17 ms held low, so the end of the swing at ss_cold is where the margin is smallest. We therefore keep the PMOS side swapped, with a short overlap, and did not need a gap, a boosted cascode or the common-mode control on the sinks.

Note that the transient reads Rout times the whole capacitance of the output node, and core_dc reads Rout times the four MIM units only. With dem held low the leak bench gives 4.93 ms at ±0.2 V at tt against 4.20 ms at balance from core_dc, and most of the difference is the 10 % of wiring and device capacitance on intp and intn (doc/notes/core-layout.md). The cost of the swap is read between the two transient runs, which share that capacitance.

The leak grows with the overlap. On the schematic at tt, with delay inverters of L = 0.15, 0.5 and 1 um, Rout·C at ±0.4 V was 3.04, 2.59 and 2.07 ms against 4.21 ms with dem held low, and the part left at zero overlap is about 14 ms. The wire on the drive nets of the first layout lengthened the overlap from 0.25 to 0.46 ns on the schematic to 1.9 to 3.5 ns at tt. Larger drivers and minimum delay stages bring it back to the figures above. Delay pfets of L = 0.15 um would cut the overlap at ss_cold to 1.1 ns, but they leave only 0.10 ns at ff_hot and leak more in power-down, so the delay pfets stay at 0.25 um like the other logic.

The offset drift of -0.052 nA a side is 0.03 mV at the input, and the chop removes it from the code.

## Nothing lost

`signoff sim signoff/adc.toml core_dc --corner tt,ss_cold,ff_hot --at dem_state=0,1 -j 3` on the extracted core gives the same figures in both dem states within the last digit, except K, which moves by 0.001. The first column is the drawn core before dem, from the same command without dem.

| Figure | tt before | tt dem 0 / 1 | ss_cold before | ss_cold dem 0 / 1 | ff_hot before | ff_hot dem 0 / 1 |
|---|---|---|---|---|---|---|
| Gm (uS) | 3.387 | 3.387 / 3.387 | 3.769 | 3.769 / 3.769 | 3.113 | 3.113 / 3.113 |
| Gm linearity, odd part (%) | 0.073 | 0.073 / 0.073 | 0.214 | 0.214 / 0.214 | 0.052 | 0.052 / 0.052 |
| Rout·C at balance (ms) | 4.46 | 4.20 / 4.20 | 4.53 | 4.17 / 4.17 | 3.46 | 3.29 / 3.29 |
| Rout·C, lowest over ±0.5 V (ms) | 2.55 | 2.35 / 2.35 | 1.48 | 1.30 / 1.30 | 2.77 | 2.62 / 2.62 |
| Output common mode (V) | 0.864 | 0.865 / 0.865 | 0.856 | 0.856 / 0.856 | 0.871 | 0.872 / 0.872 |
| Vnull (mV) | 0.000 | 0.000 / 0.000 | 0.000 | 0.000 / 0.000 | 0.000 | 0.000 / 0.000 |
| K | 0.664 | 0.661 / 0.660 | 0.676 | 0.673 / 0.672 | 0.672 | 0.669 / 0.667 |
| Core current (uA) | 22.52 | 22.51 | 22.07 | 22.06 | 22.85 | 22.84 |

The DC Rout·C falls by 5 to 12 %, most at the end of the swing at ss_cold. The schematic loses as much (4.60 to 4.34 ms at balance at tt, core_dc with --schematic on the design before dem and on this one), so we put it down to the drop across the switches, which comes off the Vds of the sinks and the Vsd of the output sources. The wire of the larger layout takes about 0.5 % off K.

`signoff sim signoff/adc.toml cmfb chop_gap --corner tt,ss_cold,ff_hot -j 3` gives a CMFB phase margin of 78.98, 82.85 and 74.57 degrees (tt, ss_cold, ff_hot; 78.02, 82.04 and 73.53 with the first layout of the crossing) and a chop gap of at least 5.27, 8.15 and 3.98 ns. `signoff run signoff/core.toml` is SIGNOFF PASS: DRC zero in Magic and KLayout, LVS with 183 devices and 12 ports matched, the extraction, the phase margin row from 74.57 to 82.85 degrees, and the planted dropped via still caught by LVS.

Three mismatch seeds at tt show the swap at work. `signoff sim signoff/adc.toml core_dc --corner tt --samples 3 --at dem_state=0,1 -j 3` read Vnull at dem low and high as +21.47 and -1.59, -4.60 and +11.28, -21.28 and +1.03 mV, so the swapped part is 11.5, 7.9 and 11.2 mV and the average of the two states is +9.94, +3.34 and -10.13 mV. With --schematic the same seeds draw other values, +1.14 and +1.32, +6.01 and +1.21, +1.56 and +3.11 mV. Three seeds give no sigma, so the 30-seed record is still to run.

## Failures met

- DRC: the dummies of a 1/0.15 switch carry both stripes on one net, and the two metal1 pads sat 0.12 um apart (met1.2). The layout script now joins pads of one net that are closer than 0.6 um.
- Leak: the first layout drifted at zero state by 4.7 nA a side with dem toggling (2.8 mV at the input). The spine of straight ran beside that of sink2 for about 70 um (7.7 fF, against 2.6 fF on sink1). Charge coupled into a swapped node lands on one side at one edge and on the other side at the next, so it never cancels. Taking every coupling to the dem nets out of the extracted netlist brought the drift to -0.27 nA, and taking out those to gp and gn alone changed it by 0.07 nA. The drivers now sit in a row beside the source crossing and the sink crossing sits right above the sinks. The layout script keeps the spines of the dem nets three pitches from those of the swapped and sided nets (sink, source, g, t, f, the boost comparators, op, on, gp, gn, intp, intn, cmc) and never puts their tracks in a lane next to one. The largest such coupling is now 1.3 fF (cmc, which is common to both sides) and the drift is -0.052 nA.
- Overlap: after the re-layout the wire on the drive nets (16 to 27 fF) left an overlap of 0.8 to 1.7 ns at tt, and Rout·C at ±0.4 V with dem toggling was about 2.1 ms. Doubled drivers and delay stages of minimum length gave 0.16 to 0.63 ns and 2.62 ms, but only 0.10 ns at ff_hot. With the delay pfets back at 0.25 um the figures are those above (0.41 to 0.89 ns and 2.40 ms at tt).

## Not run

The converter benches (conversion, test_short, power, test_mode, back_to_back, model, period) were not run. They place the converter with its new dem port, but benches/controller.inc does not drive the net dem yet, so until the controller's dem output is added there, dem floats in the decks that take the controls from it. The period bench and the DC decks of the model hold dem low. The model does not yet take the swapped states, `make mismatch` over 30 seeds and `make crossings` were not run with dem, and the leak was not measured at the crossings of the specification's ranges, where the lowest DC Rout·C is already under 1 ms (signoff/pending).

## The converter with dem

With the controller's dem output driving the core, every converter deck runs with dem_en high and dem toggling at each period boundary, and the period deck toggles dem every period as a conversion does. The model's DC curves are taken with dem held low; at the corners the two dem states give the same core_dc figures, as above. The period deck's edge table holds whatever the toggle adds to a window, shared among the edge kinds.

On the first layout of the crossing (the one that drifted by 4.7 nA a side) the period deck read input-window excesses of -18 to +16 mV at tt, alternating with the dem state of the period, against about 2 mV without dem, and the model's INL at n = 10 came out at 17.9 LSB. With the layout above, the same runs gave (`signoff sim signoff/adc.toml model_blocks` and `model`, and `conversion` at tt, extracted core):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| INL at n = 10, model (LSB) | 1.33 | 1.60 | 1.49 |
| Same without dem, last clean-clone CI run (LSB) | 1.13 | 1.44 | 1.22 |
| Model against transistors, fractional code at n = 6, worst of seven inputs (LSB) | 0.081 at 0 mV | 0.070 at 0 mV | 0.041 at +180 mV |
| Swap excess (mV), share of the state | 8.40, 0.090 | | |

At tt the transistors' fractional errors at n = 6 with dem were -0.047, -0.171, -0.050, -0.021, +0.102, +0.226 and +0.099 LSB from -180 to +180 mV, against -0.039, -0.166, -0.061, -0.057, +0.080, +0.185 and +0.053 without it. At 0 mV the model reads 32.06 and the transistors 31.98, so the codes differ by one on either side of the code edge, within the 1 LSB of model_agreement. The INL at ss_cold misses the 1.5 LSB stretch by 0.10 LSB, about the repeatability of the period deck's table (doc/notes/cpu-time.md). This is the first attempt and it stays on the open list.

## Thirty seeds

`make mismatch SEEDS=30` (its two signoff sim commands, core_dc with `--at dem_state=0,1`) on the extracted core with dem toggling converted every seed within 1 LSB at -180, 0 and +180 mV, with a largest peak state of 407 mV. Vnull, as the mean of the two dem states, has a sigma of 6.05 mV against 9.11 mV before dem on the older design, and each dem state alone reaches ±26 mV (doc/notes/mismatch-record.md). That is over the 4 mV budget. What the crossing leaves is the input pairs and their tails, and the tails have not grown yet. The same seeds with dem_en low have not been run.
