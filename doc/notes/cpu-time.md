# CPU time of one conversion

One n=6 conversion of the whole converter (76 us of transient with the controller in Icarus) took 63 s of wall time on one core at ss_cold (vin = +180 mV, `signoff sim signoff/adc.toml conversion --corner ss_cold --at vin_mv=180`, 194 MB), and about 64 s at tt. That is inside the two minutes that a conversion may take, with room for the 65 decision checks that the deck measures after the run.

The seven inputs of the conversion row at one corner run in parallel and took 75 to 86 s of wall time on eight cores.

## After the chop and the drawn core

The whole CI run on a clean clone, with the extracted core and the offset chop, took 2096 s on eight cores, of which 2010 s were the spec rows of signoff/adc.toml, over the 30 minutes allowed. Each conversion took 440 to 590 s of wall time with eight in parallel (file times in build/signoff/adc/spec/conversion), and each power run about 600 s.

Cause: the conversion was not slower per device but per time point. ngspice's statistics (`rusage all` after the tran of a copy of the tt conversion at 0 mV) gave 38,951 accepted time points and 139,843 iterations for 76 us, 529 points per 1 us period. Reading the time points of one period showed about 20 points at each of the 16 clock edges, 320 of the 529: the clock was an analog pulse source through 50 ohm, whose four corners per clock are breakpoints, after each of which ngspice restarts with a short step. The clock reaches nothing analog, only the controller through its bridge. The schematic core gave the same number of points (38,812) in 216 s, the extracted one 344 s, the rest being its extra devices and 1,160 wiring capacitors.

Tried on the same copy:

| Change | Points | Iterations | Wall time | Code |
|---|---|---|---|---|
| none | 38,951 | 139,843 | 597 s | 32 |
| largest step 25 ns in place of 10 ns | 33,699 | 126,704 | 354 s (other load) | 32 |
| Gear integration | 44,851 | 166,472 | 560 s | 32 |
| KLU solver | 38,951 | 139,839 | 577 s | 32 |
| clock made on the logic side (d_osc) | 19,748 | 93,918 | 418 s with KLU, 369 s alone | 32 |
| the same with device bypass | 19,748 | 95,309 | 414 s | 31, so bypass is not used |

The four runs of a row were made at the same time on the same machine; the wall times of different rows are not comparable, because the load on the machine changed by a factor of 1.7 between them.

Fix: benches/controller.inc makes the 8 MHz clock with XSPICE's d_osc, rising at 62.5 ns + k x 125 ns, and the benches lost their analog clock source. The old analog clock crossed its threshold 0.5 ns after the breakpoints of the start and enable sources, so which came first was decided by the time points; the starts now cover one rising edge with about 60 ns on either side. The ideal bias stand-in in tests/cases ties its three current outputs to ground through 1 Gohm, because with the old clock its operating point had also failed and only the transient operating point had kept the initial condition of the integrator.

With no clock breakpoints, the power bench at tt read a wake-up of 9.996 us, against 4.67 us before. The supply current alternated by ±5 uA (16 %) from one time point to the next, 10 ns apart, from the release of power-down until the ready edge set the next breakpoint: the point-to-point ringing of the trapezoidal rule, which the clock's breakpoints had reset before, each 62.5 ns. The power bench now uses Gear integration (`.options method=gear`); on a copy cut at 14 us the current between 13.0 and 13.5 us then stays within 30.5496 to 30.5496 uA.

The whole CI run on a clean clone after the change took 2388 s (39.8 min), the rows of signoff/adc.toml 2291 s, with each conversion 530 to 640 s and each power run about 680 s with eight in parallel. Two runs of the largest-step experiment in the next paragraph shared the machine for the last 14 minutes, and the power runs are longer with Gear, so the run is not faster than the 2096 s before the change, though each conversion has half the time points. Alone, a conversion of the extracted converter takes about 230 to 370 s; eight together slow each other by about 1.6 times. The time is over the 30 minutes allowed and stays on the open list.

A largest step of 50 ns was tried next. On a copy of the tt conversion at 0 mV with the clock on the logic side it gave 14,749 points and 81,591 iterations (19,748 and 93,918 with 10 ns) and the same fractional code within 0.0001 LSB (32.0743 against 32.0744); no largest step at all gave more iterations (113,399). Applied to the conversion bench, four of the seven inputs at tt then failed (`signoff sim signoff/adc.toml conversion --corner tt`, 2026-12-23): ngspice printed 'XSPICE time is behind vtime' and 'Error: time reversal ... in Icarus Shim VPI' at 75.69 us or 75.94 us, at the last decision or just after it. The co-simulated controller has no rollback: when the analog solver rejects a step that ended on a clock edge after the controller has already been run to that edge, the two times part. With the 10 ns step the steps that end on a clock edge are short and were never rejected in the 81 conversions of a whole run, so the 10 ns step stays and the 50 ns step is not used.

The order costs time as well: signoff runs the test_short row after the conversions, and its three runs of about 590 s each (230 s of DC null sweeps with gmin stepping at every point, then the shorted conversion) used three of the eight cores for the last 10 minutes of the run. benches/test_short.py now starts the DC null sweeps and the shorted conversion side by side, each as its own one-thread ngspice run, since neither needs the other; at tt the three seeds took 127 s of wall time in place of 154 s with the same figures (Vnull -7.33, +10.14, +1.02 mV, residual +0.53 to +0.72 mV).

The CI service's run of commit cea40ca, the last before this change, passed in 1523 s (25.4 min), under the 30 minutes allowed; the 2388 s above had two other simulations sharing the machine for its last 14 minutes.

The whole CI run on a clean clone after that change (commit "test_short: DC null sweeps and shorted conversion side by side", empty HOME, 2026-12-23) took 603 s (10.1 min), the rows of signoff/adc.toml 549 s. Each conversion took 124 to 158 s with eight in parallel, each power run 145 to 154 s and each test_short run 130 to 140 s, with the same figures as before to the last digit printed. The conversion and power decks were the same as in the 2388 s run, where each conversion took 530 to 640 s, so the machine ran about four times slower then; we do not know what else ran on it. The time is inside the 30 minutes, with room for the model bench's 21 transistor conversions.

With the model bench (24 runs, 21 of them with a transistor conversion beside the block sweeps), the controller's bench and the flow, the whole CI run on a clean clone took 1604 s (26.7 min): 1327 s for the rows of signoff/adc.toml and 216 s for its four planted faults. Each conversion took 93 to 114 s with eight runs in parallel, each model run 131 to 425 s and the flow 224 s. Every DC point of the converter needs gmin stepping in ngspice's HSPICE compatibility mode, so the model bench's sweeps were made as coarse as the INL allows (doc/notes/model-bench.md). A second run of the same benches, with the flow listed first among the benches of signoff/adc.toml, took 1749 s (29.2 min, rows 1470 s): signoff still started the flow only after the model runs, 1260 s into the run, next to the rows of the logic, which come last in the locked limits as the flow's rows do. The order of the bench list does not set the order of the runs, so it went back to what it was, and the spread between the two runs is the machine's. The flow's 224 s on two cores at the end, and the model bench's 21 transistor conversions, which repeat those of the conversion row, are where the next minutes are.

## With the period deck

The model bench now runs the period deck beside its sweeps, its step and, with an input, its transistor conversion: a 75 us transient over the whole grid in the three runs without an input, and a 27 us one at the run's own input in the 21 agreement runs, whose input sweep went from 10 mV to 20 mV steps to pay for it. The whole CI run on a clean clone (commit "Bias back to the PTAT beta multiplier", empty HOME, 2026-12-24) then took 2330 s (38.8 min), the rows of signoff/adc.toml 2013 s and its planted faults 234 s, against 1724 s (28.7 min) before, and a second run on the next commit 2501 s (41.7 min), rows 2170 s. Summed over the runs of the first (file times in build/signoff/adc/spec):

| Bench | Runs | Each (s) | Summed (s) |
|---|---|---|---|
| conversion | 21 | 161 to 639 | 8183 |
| model | 24 | 194 to 601 | 9203 |
| test_short | 3 | 344 to 391 | 1095 |
| power | 3 | 191 to 203 | 596 |
| flow | 1 | 275 | 275 |
| logic, cmfb, bias_startup | 7 | 4 to 15 | 44 |

Each model run keeps four ngspice processes busy for part of its time while signoff counts it as one run, so eight runs side by side kept about eleven processes on the eight cores, and every run slowed, the conversions most (93 to 114 s each before). Nothing else ran on the machine. The next steps are those of the verification-time budget: the agreement runs without the full state sweep and the noise, DC sweeps that start from the previous point, and one period deck per corner whose edges the agreement runs could take, which signoff does not allow today because benches share no results.

## Lighter agreement runs

The agreement runs now take the transconductor's current at their input, 0 and 100 mV either side of it, sweep the state over ±0.6 V in 0.1 V steps without the noise analyses, measure their own input and 0 mV in the period deck, and run their decks one at a time, while the three INL runs keep theirs side by side. The whole CI run on a clean clone (commit "Model: transitions past the input range found as far as the swept state allows; agreement I-V points on a 100 mV grid", empty HOME, 2026-12-24) took 1890 s (31.5 min), against 2501 s before. File times of the runs in build/signoff/adc:

| Bench | Runs | Each (s) | Summed (s) | From, to (s into the rows) |
|---|---|---|---|---|
| conversion | 21 | 174 to 569 | 7631 | 0, 569 |
| power | 3 | 201 to 210 | 620 | 0, 210 |
| test_short | 3 | 244 to 247 | 738 | 449, 733 |
| model | 24 | 190 to 287 | 5406 | 487, 1358 |
| flow | 1 | 197 | 197 | 1207, 1404 |
| planted faults | 3 | 6 to 431 | 446 | 1405, 1836 |

signoff starts all 21 conversions and the 3 power runs at once, so those 24 runs share the eight cores for the first 569 s, and the planted faults run after everything else, the INL fault's three model runs alone for 431 s. The time is still over 28.7 minutes and stays on the open list.

## Bias units as multipliers, and the INL runs split

Two changes after the 1890 s run, each measured alone on the quiet machine:

- cells/bias.spice had 65 of its 110 transistors as separate parallel units on the same nodes (8 + 8 in the 1:8 pair, 17 + 6 in each of the two diode stacks, 3 in the return mirror). Each group is now one instance with m = N, which multiplies the current, and mult = N, which the kit's models take to divide the mismatch draw by sqrt(N), as N separate units average it; the converter has 364 transistors in place of 422. On a copy of the tt conversion at +120 mV, one thread, ngspice's `rusage all` gave 98.8 s in place of 108.2 s (matrix load 59.4 s in place of 66.5 s), 19,235 accepted time points in place of 19,239, the same code 51 and a fractional code of 51.38534 in place of 51.38533. In the seeded runs the bias now draws its mismatch once for each group: test_short at tt read transconductor offsets of -4.995, +1.628 and -1.104 mV on its three seeds, against -4.876, +1.628 and -1.066 mV before, with the code and its error unchanged (31 against 31 predicted on every seed). Power at tt and the conversions at ss_cold +180 mV and ff_hot -180 mV read the same figures as in the 1890 s run (wake-up 6.062 us, active current 36.72 uA, fractional codes 60.873 and 3.1682).
- The three INL runs of the model bench ran their sweeps as one deck (iv, state and noise in one chop state, then the other) and the period deck as one 195 us transient over the whole grid, 190 to 290 s each with eight runs side by side, and the planted fault of the INL row, which signoff runs with two runs at a time (`-j 2`) after everything else, took 428 s in two waves. The sweeps are now a deck for each chop state, and the period deck is four decks of 39 to 52 periods (benches/period.py, split_levels: the pairs of levels dealt out from the largest, forth and back over the decks, 0 mV with the first). Each deck has its own two chop swaps, and the swap's terms are the line through all eight (own excess against the state at the swap). A line through each deck's two alone, averaged, failed on the stand-in waveform of the tests: its planted edges move the state away from the deck's plan, and one deck's two swaps came 48 mV apart, under the 50 mV that a slope needs; the eight together span 270 mV there and 220 mV in the tt run. The windows of all decks make one table, with the same fill rules. At tt the INL run (`signoff sim signoff/adc.toml model_blocks --corner tt`) took 83 s of wall time with its seven decks side by side, INL at n = 10 1.127 LSB in place of 1.117, K 0.6541 as before, the swap's excess 2.891 mV in place of 2.868 and its share 0.0851 as before. The split costs 12 periods more than the one deck (195 in place of 183), each deck's 11.6 us of wake-up aside.

The whole CI run on a clean clone after both changes (commit "Bias units on shared nodes as one instance with m and mult; INL runs with a deck for each chop state's sweeps and four period decks side by side", empty HOME, 2026-12-24) took 1721 s (28.7 min), against 1890 s before: 1364 s for the rows of signoff/adc.toml and 271 s for its planted faults. File times of the runs in build/signoff/adc:

| Bench | Runs | Each (s) | Summed (s) | From, to (s into the rows) |
|---|---|---|---|---|
| conversion | 21 | 157 to 579 | 6959 | 0, 579 |
| power | 3 | 182 to 212 | 579 | 0, 212 |
| test_short | 3 | 297 to 309 | 913 | 403, 715 |
| model | 24 | 171 to 313 | 5447 | 441, 1352 |
| flow | 1 | 253 | 253 | 1142, 1395 |
| planted faults | 3 | 6 to 270 | 285 | 1395, 1665 |

The conversions summed 9 % less, as on the single copy. The model runs did not: the INL runs now keep seven processes busy each, beside the agreement runs and test_short, and every run on the machine slowed (test_short 297 to 309 s against 244 to 247 s). The INL fault's three runs, two at a time, took 270 s in place of 431 s; of each run about 25 s under that load is the model itself after the decks (the transitions at n = 10 with and without the edges, about 10 s alone).

The split moved the INL at n = 10 at ss_cold from 1.33 to 1.44 LSB; tt read 1.13 (1.12) and ff_hot 1.22 (1.23). Set beside a single-deck run at ss_cold (the model run of `make inl-transistors`, build/inl-transistors), the edge excesses differ by 0.01 to 0.15 mV, most in the chop-high state at -150, -60, +60 and +150 mV, where each kind is the mean of one to four windows whose states and preceding levels are not those of the single deck. That is the repeatability of the period deck's table at its present group length, about 0.1 LSB of INL at n = 10; longer groups would cut it at the cost of time. The agreement runs, which take one deck at their own input, are unchanged (model_fraction_agreement at most 0.024 LSB).

The time is within the 28.7 minutes of the design before the period deck, with 3 s to spare, and over the 20 minutes of the verification-time budget, so it stays on the open list. Where the next minutes are: every DC point of the converter needs gmin stepping (the model runs' sweeps, test_short's null sweeps), the flow starts only after the model runs and holds two cores to the end, and the planted INL fault repeats three whole INL runs two at a time.

## Block curves from ramps

Every DC point of the converter needs gmin stepping in ngspice's HSPICE compatibility mode: the 51-point input sweep of one chop state took 29,625 Newton iterations and 40 s on a copy of the tt sweep deck, with gmin stepping at all 51 points, and it still needed it at 26 to 51 of them with `itl2=300`, with reltol 1e-4 or the default 1e-3, or with `vntol=1e-7`. The model bench now takes its I-V and output curves from slow ramps in one transient per chop state instead (benches/model.py, ramp_plan and ramp_curves): the input goes 0, -0.26, +0.26, -0.26, 0 V at 1 V/ms with the state held at zero, then the state goes 0, -1.05, +1.05, -1.05, 0 V at 2 V/ms with the input at zero, in steps of 5 us at most, and each curve is the mean of its up and down legs read on the same grids as before. The current that charges the capacitances has opposite signs on the two legs: on the input ramp it read -88 to -101 pA on the up leg and +88 to +102 pA on the down leg against the DC sweep at every one of the 51 points, and their mean was within 2 pA of it. On the state ramp the mean was within 3 pA at the middle of the grid and 15 pA at ±0.9 V, against currents of up to 72 nA there. Each chop state's deck now takes about 8 s in place of 55 s.

Against the DC sweeps (model_blocks, same netlist): at tt the INL at n = 10 read 1.127 LSB (1.1271), on the DC curves alone 0.3761 (0.3777), the transconductor's null -0.0001 and -0.0002 mV (0 and 0) and the comparator's offset -0.0023 mV (0); at ss_cold 1.441 (1.4411), 1.0856 (1.0883), 0 and 0 mV, -0.0026 mV. K and the swap's terms are from other decks and did not move.
An agreement run at tt and +120 mV (`signoff sim signoff/adc.toml model --corner tt --at vin_mv=120`) read the model's fractional code 51.3873 (51.3873 with the DC sweeps), on the DC curves alone 51.1931 (51.1929), against the transistors' 51.3853, and took 10 s for both ramp decks in place of 19 s for the sweeps.

test_short's null sweeps (81 DC points in each chop state, run beside the shorted conversion) were tried as the same kind of ramp, 0, -0.11, +0.11, -0.11, 0 V at 1 V/ms read every 0.5 mV. At tt the three seeds read Vnull -4.9951, +1.6270 and -1.1035 mV against -4.9947, +1.6280 and -1.1044 mV from the DC sweeps, and the prediction on the second seed moved from 31 to 32 against the code 31 (1 LSB, the row's limit). With the chop the two null inputs cancel to within microvolts, so the predicted code floor((200 - (Vnull_low + Vnull_high))/6.25 mV) sits on the edge between 31 and 32 and its side is set by the sign of a few microvolts, while the converter's own fraction reads a residual offset of about -0.6 mV that the DC nulls do not hold. The DC sweeps stay in test_short: they run beside its conversion and cost about 35 s of the whole run.

## With dem

The whole CI run on a clean clone with the dem crossing in the core, dem toggling in every converter row, and the block curves from ramps (commit "Converter rows with dem toggling; open items for dem, the tails and the INL stretch at ss_cold", merged, empty HOME, 2026-12-24) took 1828 s (30.5 min): 1421 s for the rows of signoff/adc.toml and 313 s for its planted faults.

| Bench | Runs | Each (s) | Summed (s) | From, to (s into the rows) |
|---|---|---|---|---|
| conversion | 21 | 169 to 694 | 7628 | 0, 694 |
| power | 3 | 196 to 201 | 596 | 0, 201 |
| test_short | 3 | 333 to 355 | 1027 | 443, 803 |
| model | 24 | 185 to 322 | 5217 | 473, 1399 |
| flow | 1 | 266 | 266 | 1185, 1451 |
| planted faults | 3 | 6 to 312 | 326 | 1452, 1763 |

The conversions summed 10 % more than in the run before dem (6959 s): the core has 28 more transistors in its drawn netlist and the drivers and switches of the crossing switch at every period boundary. The model runs summed 4 % less, the ramps having taken about 45 s off each INL run's sweeps and about 10 s off each agreement run's, against the same dem cost in their transistor conversions and period decks. The time is over the 20 minutes of the verification-time budget and stays on the open list.
