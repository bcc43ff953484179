# Window edges: the bow that the DC curves miss

The conversion bench reads each conversion's fractional code from its final state, and at tt the fractional error bowed by about +0.29 LSB at +120 mV and -0.27 LSB at -120 mV at n = 6, going back toward zero at ±180 mV, while the model on DC curves gave -0.02 to +0.05 LSB there. At ss_cold the bow was twice as large. About 2 mV of input at ±120 mV is 5 LSB at n = 10, so the INL row stood on a model that missed most of what the transistors do.

## The period bench

benches/period.py drives the converter (mux, core, comparator and bias, the core extracted) with the controller's clocking, 1 ns edges through 500 ohm at the clock edges, but with the reference of every period forced. Each level of a grid (0, ±30, ±60, ±90, ±120, ±150, ±180 and ±200 mV) is converted for two periods, the direct reference and then the crossed one, so that its input windows follow both references and its reference windows follow its input. The levels come in pairs -v, +v, which keeps the state within the range of a conversion. Both chop states are measured, each opened by a dummy pair at 0 mV. For every window the state change is set against the DC current of the same netlist times T/2 over C, and the difference is the charge of that window edge. The same deck at one input (with its opposite and 0 mV) runs beside every transistor conversion of the model bench.

`signoff sim signoff/adc.toml period --corner tt` (extracted core, 2026-12-24) gave, in mV of state with a window of the reference worth 130 mV:

| Level (mV) | input after direct | input after crossed | direct after input | crossed after input |
|---|---|---|---|---|
| -200 | +8.31 | -7.67 | -8.45 | -8.07 |
| -120 | +7.67 | -8.25 | -5.74 | -3.84 |
| 0 | +7.98 | -7.89 | -1.40 | +1.21 |
| +120 | +8.39 | -7.53 | +3.60 | +5.48 |
| +200 | +7.65 | -8.09 | +7.72 | +8.32 |

About 6 % of a window's charge arrives after its end, in the first 50 ns of the next window, whatever that window's level: the output current lags the gates by about 30 ns. A lag alone telescopes from window to window and costs nothing, but this one does not quite, because the charge lost at the start of a window is not the charge that the previous window spills into it. What is left over a period depends on the level in a way that is not linear, and that is the bow. With the decisions of an ideal loop the edges give fractional errors of +0.19 LSB at +120 mV and -0.18 LSB at -120 mV at tt, +0.52 and -0.51 LSB at ss_cold, +0.12 and -0.12 LSB at ff_hot, and under 0.01 LSB at 0 mV and ±200 mV (the same runs). The edges also set the INL: the model with these charges gives 2.94, 7.97 and 1.81 LSB at n = 10 at tt, ss_cold and ff_hot, against 0.69, 2.99 and 0.69 LSB on the DC curves alone (`signoff sim signoff/adc.toml model_blocks --corner tt,ss_cold,ff_hot`, same date).

## Candidates, one at a time

Each candidate was run with the period bench at +120 mV at tt, where the edges give +0.19 LSB on the extracted core and +0.14 LSB on the schematic core.

| Candidate | Change to a copy of the converter | Fractional error at +120 mV (LSB) | Verdict |
|---|---|---|---|
| Source impedance | 10 ohm and 3 kohm in place of the 1 kohm sources (conversions) | +0.290 and +0.289, as with 1 kohm | not the cause |
| Mux switches, their charge and the gate load settling through them | the mux replaced by ideal sources on otap and otan with 2 ns edges, an ideal reset switch | +0.292 against +0.319, forced conversion | not the cause |
| Comparator kickback | the comparator removed as well | +0.293 | not the cause |
| Gm that depends on the output state | DC sweep of Iop - Ion over the input and the state held at -0.3 to +0.3 V | I(v, s) - I(v, 0) - I(0, s) under 1 pA against 0.67 uA at 200 mV | not the cause |
| The transconductor's inner nodes | node voltages after each edge of a forced conversion at +120 mV | the opposing cell's sources (sc1, sc2) settle with about 33 ns, the main pair's sources with about 20 ns and the degeneration midpoint of the opposing cell with about 80 ns | the cause |

The forced conversions of the first rows read their windows with the decisions of an ideal loop through the controller, so their figures are not those of the grid; they were compared with each other. The node voltages were saved from a copy of the forced conversion, 2026-12-24.

So the bow is made inside the transconductor. At microampere currents its long input devices (23/8 um and 14/8 um) have a transit time of tens of nanoseconds, and after every window edge their sources and the degeneration midpoints swing and settle for 30 to 80 ns, partly beyond the final value, because the gate step couples through Cgs before the current has moved.

## The chop swap and the fraction at 0 mV

The fraction near a code edge (doc/notes/fraction-near-code-edge.md) is the same effect at the one chop swap. There the transconductor's inner nodes still hold the last reference, while the input crossing turns its input around and the output crossing turns its output around, so the charge that the last reference window spills arrives with the opposite sign: about 16 mV of state, with 2.2 mV more from the swap itself (the period bench's swap window, 10.1 mV against the 7.9 mV of the spill). In a conversion at 0 mV at tt the state change of the first period after the swap was 18.4 mV above what the edges of a settled chop state give, which is +0.075 LSB of final state. Its sign follows the last reference before the swap, which is why the mismatch runs read +0.07 to +0.10 LSB at code 32 and the opposite at code 31.

## The model

model/adc.py adds each window's edge charge at the start of the window, from the table of the period bench at the level of the input, in the chop state of the period. The table has six kinds: an input window after the direct or the crossed reference, and a reference window, direct or crossed, in a period whose input window followed the direct or the crossed reference. At the swap the model takes the chop-low edge of the input -v after the last reference with the opposite sign, which is the chop-high edge of the input v after the other reference, plus the swap's own excess, less a share of the state (below).

The first version of the table, from two-period groups with the references forced direct then crossed, agreed with the transistors within 0.03 LSB from -120 to +120 mV at tt but missed by 0.103 LSB at +180 mV. Reading every window of the transistor conversions at ±180 mV against the same DC curves (the agreement runs' own state.txt, 2026-12-24) showed two causes:

- The chop swap moves the state by minus 8.5 % of the state it finds, on top of the spilled edge. Over the seven conversions at tt the swap window's excess fell on one line against the state at the swap, -0.085 to -0.090 mV per mV. The output crossing connects each capacitor to the transconductor output that sat at the other capacitor's voltage, so their charges share: 2 C_par / C = 8.5 % is about 110 fF of cascode drains and wiring on each output. The period deck's single swap was taken at one state, so a conversion at +180 mV, which swaps at +125 mV of state, was 10.5 mV of state off.
- The reference window after an input window at ±180 mV carried 0.3 mV less in the conversions than in the deck. The deck's forced references often disagreed with the comparator's own decision, and windows with a disagreeing decision carried up to 0.25 mV less (a copy of the deck with a state shift planted by an ideal current pulse, 2026-12-24). The edges also move with the state by about -0.002 mV per mV at ±180 mV, which the model leaves out.

The period deck was rebuilt for both. Each level is now converted for a group of five periods whose references follow an ideal first-order loop with a nominal K of 0.65, so every decision agrees with the comparator's. A steering period at whatever input level is needed brings the nominal state to the point where the loop at that level takes its rarer reference right after the run-in, so each group measures every kind that a conversion at that level has, and the first period of the group (the run-in) is not measured. A reference kind that a level never takes (a direct reference after a direct one above 0 mV) takes the same reference after the other one; an input kind missing at a level lies on the line through the levels that have it. The deck ends with a second swap one reference step of state away from the first, and the two swaps give the swap's own excess and its share of the state. An agreement run now measures its own input and 0 mV only.

At the inputs of the row model_fraction_agreement (`signoff sim signoff/adc.toml model --corner tt --at vin_mv=180,-180,120,0` and `--corner ss_cold,ff_hot --at vin_mv=180,-180`, extracted core, 2026-12-24) the fractional codes at n = 6 were:

| Corner, input (mV) | Transistors | Model | Model on DC curves | Difference (LSB) |
|---|---|---|---|---|
| tt, -180 | 3.1206 | 3.1338 | 3.1867 | 0.013 |
| tt, 0 | 32.075 | 32.075 | 32.003 | 0.000 |
| tt, +120 | 51.490 | 51.490 | 51.187 | 0.000 |
| tt, +180 | 60.906 | 60.883 | 60.813 | 0.023 |
| ss_cold, -180 | 2.9362 | 2.9509 | 3.0696 | 0.015 |
| ss_cold, +180 | 61.085 | 61.080 | 60.930 | 0.006 |
| ff_hot, -180 | 3.1730 | 3.1668 | 3.2072 | 0.006 |
| ff_hot, +180 | 60.854 | 60.849 | 60.793 | 0.005 |

The swap took 8.49 %, 8.07 % and 9.30 % of the state at tt, ss_cold and ff_hot. Four versions of the model were compared with the transistors on the way: the DC curves alone (0.30 LSB at +120 mV at tt), the edge charges without the chop swap (0.09 LSB at +120 mV and 0.08 LSB at 0 mV at tt), the edge charges with the swap from two-period groups (0.103 LSB at +180 mV at tt, 0.135 LSB at ff_hot), and the loop groups with six kinds and the swap's share of the state (above).

## Attempts at the circuit

Each attempt was run on a copy of the converter with the schematic core, with the period bench at +120 mV at tt (+0.138 LSB before the change), and the promising ones with the model at n = 10.

| Attempt | Change | Result | Verdict |
|---|---|---|---|
| 1. Slower gate edges | 30 kohm and 100 kohm in series with each transconductor input (about 50 and 160 ns with the gate load), so that the inner nodes follow the gates | +0.148 and +0.099 LSB at +120 mV on the extracted core, against +0.19 | missed: 22 and 48 % less bow, but 100 kohm leaves only three time constants in a window and adds 40 nV/sqrt(Hz) a side |
| 2. Faster opposing cell | opposing pair 7/4 um in place of 14/8 um, same W/L, a quarter of the gate area | +0.084 LSB at +120 mV; INL at n = 10 from the corrected model 1.66 LSB at tt (2.39 before) and 6.73 LSB at ss_cold (6.75 before) | missed: the edges shrink at tt, but the smaller pair detunes the cancellation of the cubic term at ss_cold (INL on the DC curves 4.39 LSB, 3.11 before), and its Vth mismatch doubles |
| 3. Faster main pair, and both pairs | main pair 11.5/4 um in place of 23/8 um, alone and with attempt 2 | +0.198 LSB alone, +0.143 LSB with attempt 2 | missed: the main and opposing cells' lags partly cancel, and a faster main pair alone takes away the part that cancelled |
| 4. Held bias current | the transconductor's current held near 2 uA at every corner and crossing (doc/notes/bias-held-current.md), extracted core | INL at n = 10 from the corrected model 2.95 LSB at tt (2.94 with the PTAT bias) and 2.53 LSB at ff_hot (1.81), where the held current is 2.10 uA in place of 2.65 uA; at ss_cold the model bench stopped on false DC operating points of the held loop | missed, and the bias was not kept |

Attempts 1 to 3 were made on copies (`signoff sim signoff/adc.toml period --corner tt --at vin_mv=120 --schematic`, and `model_blocks --corner tt,ss_cold --schematic` for attempt 2, 2026-12-24) and none of them was kept. The edges are a property of the whole cell: the main pair, the opposing pair and their degeneration settle with 20 to 80 ns, and the bow is what their lags leave over. Shrinking them costs matching, which the raw offset cannot spare, and a change to one cell moves the cancellation of the cubic term that the DC curve needs.

The edges scale with the transconductor's settling time, and that falls with its current: the held current helps ss_cold (1.45 to 2 uA) as much as it costs ff_hot (2.65 to 2.1 uA).

## The degeneration midpoints

The inner node that matters most turned out to be the opposing cell's degeneration midpoint xc. On the schematic core at tt the edges alone added +0.148 LSB at +120 mV at n = 6. In a diagnostic copy with xc held at the mean of sc1 and sc2 by an ideal source they added -0.016 LSB, and with the main midpoint x held in the same way +0.051 LSB (`signoff sim signoff/adc.toml period --corner tt --at vin_mv=120 --schematic`). Both midpoints move at every edge because their DC voltage is an even function of the input, and the charge that moves them grows with the gate area of the degeneration. The design now uses smaller degeneration units, with the cancellation of the cubic term tuned again (doc/notes/degeneration-midpoint.md). The held bias, rebuilt without a loop so that the DC sweeps converge (doc/notes/bias-held-current.md), then takes ss_cold from 1.45 to 2 uA. With the model of the loop groups (above) on the extracted core, `signoff sim signoff/adc.toml model_blocks --corner tt,ss_cold,ff_hot` (2026-12-24) gave:

| Design | INL at n = 10, tt, ss_cold, ff_hot (LSB) | On the DC curves alone (LSB) | K |
|---|---|---|---|
| Former degeneration, PTAT bias | 2.87, 7.71, 1.55 | 0.69, 2.99, 0.69 | 0.649, 0.553, 0.771 |
| Smaller degeneration, PTAT bias | 1.13, 3.73, 1.01 | 0.38, 1.79, 0.20 | 0.652, 0.555, 0.773 |
| Smaller degeneration, held bias | 1.12, 1.33, 1.23 | 0.38, 1.09, 0.24 | 0.654, 0.663, 0.678 |

The last row is the design. It meets the 3 LSB row with more than half to spare and the 1.5 LSB stretch row at all three corners.
