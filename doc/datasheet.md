# Monitor ADC datasheet

The monitor ADC is a duty-cycled first-order incremental converter for the diagnostics monitor of an optical transceiver in SKY130. A Krummenacher linearized transconductor with PMOS inputs charges two grounded 2 pF MIM capacitors, so the integrator is a continuous-time gm-C stage. Each 1 us period integrates the input for its first half and the 200 mV reference for its second half, with the reference sign set by a comparison made one clock before the input window ends. After 2^n periods one more comparison reads the residue sign, and the code is the number of positive decisions less one if the residue is negative. For an integrator that starts from zero this is exactly floor((Vin + 200 mV)/LSB), with LSB = 400 mV/2^n, and the result depends on neither Gm nor C. The scheme follows "A First Order Incremental Analog to Digital Converter Based on Continuous Time Circuits" (Sections 2 and 3).

Figures are simulated in ngspice 45 on sky130_fd_pr. The integrator core (transconductor, CMFB, both chop crossings and the capacitors) is drawn and simulated from its Magic extraction with wiring capacitance; the mux, comparator and bias are simulated from their schematics. Each table names the run that made it.

## Operation

With rst_n released the analog is off (pd high) and the OTA inputs are held at vcm. When enable rises, or a start arrives, pd falls and the controller holds int_reset and sel_zero for 80 clocks (10 us) before ready rises. While the analog is on and no conversion runs, the integrator stays in reset with zero input. A start is remembered together with its n and test, also when it arrives during wake-up, and the conversion then begins when ready rises. A start while busy is ignored.

Every conversion begins with one whole period of reset, so a residue, an idle drift or an over-range input never carries into the next code. In each of the 2^n periods, clocks 0 to 3 select the input, strobe is high during clock 3 and the decision is sampled at the end of it, and clocks 4 to 7 select the reference crossed when the decision is 1 and direct when it is 0. One zero-input clock and a strobed clock then give the residue sign, and done pulses as code is written. If enable is low at that point, the analog powers down again.

## Offset chop

The transconductor's random offset is several millivolts, because every current error at its fold nodes is divided by a Gm of only about 3 uS, and it counts in both halves of every period. The core therefore crosses the transconductor's inputs and outputs together halfway through each conversion. chop is low for the first 2^(n-1) periods and high for the rest, and it switches once, at the boundary between clock 7 and clock 0, inside the mux's break-before-make gap. The two crossings leave the signal's sign unchanged, so the mux, the reference selection and the decisions work as before, while the offset current reaches the capacitors with the opposite sign in the second half and cancels in the count. The even part of the Gm curve cancels in the same way. The charge on the capacitors is continuous across the swap, so the residue still gives the exact floor.

Both crossings are break-before-make, because an overlap of the output crossing would short intp to intn. The input crossing is a regular transmission gate at 0.3 to 0.5 V, the output crossing uses low-Vt devices as the reset switch does, because a regular nfet is off at the 0.85 V output common mode at ss_cold.

## Dynamic element matching

Most of the raw offset is current mismatch of the fold sinks and of the output sources, which the chop cancels in the code but not in the state. These devices reach the signal only through their cascodes, so the core swaps them between the two sides at the cascodes' sources (g1 and g2 below the sink cascodes, t1 and t2 above the PMOS cascodes). The controller toggles dem at every period boundary while converting, from the same clock edge as chop, so dem is low in even periods and high in odd ones and each chop half holds as many periods in one state as in the other. Their mismatch then reaches the capacitors as a square wave that cancels over every two periods. dem is low outside conversions, and dem_en low holds it low.

Each crossing is make-before-break: the new switch pair closes about a nanosecond (0.25 to 1.6 ns over the corners) before the old one opens, so the drain of a current source never floats. The overlap shorts t1 to t2 while their difference follows the output, which acts as a resistor beside the output resistance: with dem toggling the leak bench reads Rout·C of 2.0 to 2.4 ms over ±0.4 V of state against 3.9 to 4.7 ms with dem held low (doc/notes/core-dem.md). The crossing and its drivers are cells/dem.spice.

The chop cancels the offset in the code but not in the input range. While abs(Vin) + 2 abs(Vos) exceeds 200 mV in one half of a conversion, every decision of that half is the same and the state grows. At n=6 the seven inputs of the conversion row tolerate an offset of about 17 mV. At n=10 the usable range is ±(200 mV - 2 abs(Vos)), given below from the mismatch record.

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | Analog and logic supply |
| vinp, vinn | in | 0.4 V common mode, ±200 mV differential | Input |
| refp, refn | in | 0.5 V and 0.3 V | Reference, 200 mV from the bench |
| vcm | in | 0.4 V | Zero input and test-mode shorted input |
| clk | in | 8 MHz | Eight clocks per period |
| rst_n | in | logic | Asynchronous reset, synchronous release |
| enable | in | logic | Keeps the analog on. Low powers it down after the conversion in progress |
| start | in | logic, one clock | Starts a conversion, sampled on the rising clock edge |
| n[3:0] | in | 6 to 12 | Resolution, clamped to 6 and 12 |
| test | in | logic | Test mode for the next conversion |
| chop_en | in | logic | High chops the transconductor once in the middle of each conversion (the normal setting). Low keeps the chop off, to read the raw offset |
| dem_en | in | logic | High swaps the fold sinks and output sources every period (the normal setting). Low holds dem low |
| code[11:0] | out | logic | Result, held until the next conversion ends |
| ready | out | logic | High once the analog has been awake for 10 us |
| busy | out | logic | From the accepted start until done |
| done | out | logic | One-clock pulse at the end of a conversion, or of the whole test mode |
| sdo | out | logic | Test-mode serial stream, one bit per clock (see Test mode), low otherwise |

## Timing

clk runs at 8 MHz, eight clocks a period. start, enable, n, test, chop_en and dem_en are sampled on the rising clock edge, and start must be high across one edge. The decision is taken one clock before the input window ends, which gives the latch a whole clock. The second table gives the time from the accepted start to done. With the analog off it includes the 10 us wake-up, and each conversion adds one period of reset.

| Clock in a period | 0 to 2 | 3 | 4 to 7 |
|---|---|---|---|
| Input window (sel_in, or sel_zero in test mode) | yes | yes, strobe high | |
| Reference window (sel_refx after a decision of 1, sel_refd after 0) | | | yes |

| Conversion | Periods | Time from start, analog on | Time from start, analog off |
|---|---|---|---|
| n = 6 | 64 | 65.3 us | 75.3 us |
| n = 10 | 1024 | 1.025 ms | 1.035 ms |
| n = 12 | 4096 | 4.097 ms | 4.107 ms |

## Test mode

With test high at the start, the conversion integrates vcm in every input window, so the code measures the converter's own offset. It runs with the chop as chop_en sets it. The transconductor's offset enters both halves of each period, and a shorted-input code at n=6 is floor((200 mV - (Vnull_low + Vnull_high))/LSB), where Vnull_low and Vnull_high are the differential inputs that null the core's output current on its DC bench with chop low and high. With chop_en low both terms are the raw Vnull, so a production test with chop_en low reads the raw offset and one with chop_en high reads what the chop leaves. A perfect part sits exactly on the edge between codes 31 and 32, so the fraction of the code (from the final state) is the better measure of the residual. code is updated after this conversion, so a tester can read it there, but done does not pulse yet.

After the shorted conversion the controller resets the integrator for one period and converts the reference (sel_refd in every input window), always with chop low, because with the chop either sign of offset would overrange one half of this full-scale conversion. A healthy part gives up = 2^n and down = 0 for an offset of zero or above, and about 2^n x 2 abs(Vos)/400 mV downs for a negative one. sdo carries the decisions of both conversions and then the four 13-bit counts. busy stays high throughout and done pulses once, in the clock after the last count bit. Outside test mode sdo is low.

| Clocks, from the first input window (P = 2^n) | Controller | sdo |
|---|---|---|
| 0 to 8P - 1 | Shorted conversion | low in period 0, then each period's decision during the following period |
| 8P, 8P + 1 | Residue clocks, code written (no done) | last decision of the shorted conversion |
| 8P + 2 to 8P + 9 | One period of int_reset and sel_zero | that decision for six more clocks, then low for two |
| 8P + 10 to 16P + 9 | Reference conversion, chop low | low in its period 0, then each decision during the following period |
| 16P + 10 to 16P + 17 | Residue clocks, code written, then a hold | last decision of the reference conversion, eight clocks |
| 16P + 18 to 16P + 69 | Shift-out | up and down of the shorted conversion, then up and down of the reference conversion, 13 bits each, MSB first |
| 16P + 70 | done, busy falls | low |

At n = 6 the whole test mode takes 1094 clocks (136.75 us) from the first input window. One run on the converter at tt (`make test-mode`, doc/notes/test-mode-stream.md) read back 32 and 32 for the shorted conversion and 64 and 0 for the reference conversion from sdo, with code 32 after the shorted and 63 after the reference conversion, and one done pulse.

## Specification

Every row of the specification, from the clean-clone CI run of 2026-12-24 named in the README (`make test`, which runs `signoff run signoff/adc.toml`; signoff/core.toml and signoff/adc.toml both SIGNOFF PASS). "Extracted core" means the core from the Magic extraction of its layout with the mux, comparator and bias as schematic; "model" means model/adc.py on block sweeps and the period deck of that same netlist at the same corner. Blank cells of the power rows were not run in that CI run.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Wake-up to bias within 2 % and common mode within 5 mV (us) | at most 10 | 6.10 | 6.32 | 5.91 | extracted core |
| Power-down current (uA) | at most 1 at ff_hot | | | 0.144 | extracted core |
| Active current (uA) | at most 80 at tt | 36.9 | | | extracted core |
| Conversion at n=6, seven inputs, worst code error (LSB) | at most 1 | 1 | 1 | 0 | extracted core |
| Conversion at n=6, worst fractional error (LSB) | | 0.23 | 0.20 | 0.26 | extracted core |
| Test-mode shorted input, three seeds, error against prediction (LSB) | at most 1 | 0, 1, 1 | | | extracted core |
| INL at n=10 (LSB) | at most 3 | 1.33 | 1.60 | 1.49 | model with the window edges |
| INL at n=10, stretch (LSB) | at most 1.5, missed at ss_cold | 1.33 | 1.60 | 1.49 | model with the window edges |
| INL at n=10 on the DC curves alone (LSB) | | 0.38 | 1.09 | 0.25 | model without the edges |
| Transition noise at n=10 (LSB rms) | under 0.5, stretch | 0.17 | 0.17 | 0.18 | .noise estimate with the model's filter |
| Model against transistor codes at n=6, seven inputs (LSB) | at most 1 | 1 | 1 | 0 | model and extracted core |
| Model against transistor fractional codes at n=6, seven inputs (LSB), project row | at most 0.1 | 0.081 | 0.070 | 0.041 | model and extracted core |
| CMFB phase margin (deg) | at least 50 | 79.0 | 82.9 | 74.6 | extracted core |
| Bias start-up (us) | at most 10 | 1.72 | 2.26 | 1.49 | schematic |
| Controller bench, failed checks | 0 | 0 | | | Icarus |
| Controller outputs unknown after reset | 0 | 0 | | | Icarus |
| Controller through OpenROAD on sky130hd: routing violations | 0 | 0 | | | flow |
| Worst setup and hold slack at the slow and fast corners, 5 % derate (ns) | at least 0 | 89.6, 0.142 | | | flow |

The flow times the controller with sky130_fd_sc_hd at ss, 1.60 V, -40 C and ff, 1.95 V, -40 C; the worst setup slack is at the slow corner and the worst hold slack at the fast one.

### Window edges

After every window edge the transconductor's inner nodes settle for tens of nanoseconds, most of all the degeneration midpoints, and what that leaves over a period depends on the input in a way that is not linear, so the transistors' transfer curve bows away from what the DC curves give. The model takes the charge of six kinds of window edge from the period deck (benches/period.py) at the same corner, at 15 levels from -200 to +200 mV in both chop states, and the chop swap's own charge and the share of the state that the output crossing takes (8.5 % at tt). Its fractional codes at n=6 agree with the transistors' within 0.025 LSB at the seven inputs of every corner (README), and whole conversions at n=8 and 10 agree with it within 0.09 LSB (doc/notes/inl-transistors.md). The records are doc/notes/window-edges.md and doc/notes/degeneration-midpoint.md.

## Offset and mismatch

These figures are from the design before the smaller degeneration units and the held bias.

| Figure | Value | Run |
|---|---|---|
| Raw offset Vnull at tt, mean and sigma over 30 seeds (mV) | -0.63, 9.11 (budget: sigma under 7.5) | `make mismatch SEEDS=30 NETLIST=schematic` |
| Residual offset with the chop, sigma (mV) | 0.51 | same |
| Conversions at -180, 0 and +180 mV within 1 LSB | 90 of 90 | same |
| Input range at n=10, ±(200 mV - 2 x 3 sigma of Vnull) | ±145 mV | same |
| Input range at n=10 from the model with Vnull at ±3 sigma, inputs within 1 LSB | ±146 mV (±190 mV overranges) | `make model-range`, doc/notes/model-range.md |
| Largest peak state (mV) | 748, where an offset of -20.7 mV overranges one half at -180 mV (limit 500) | same |
| Shorted-input codes at n=6 with the chop off and on, three seeds | 35, 31, 30 off; 32, 32, 31 on (a perfect part: 32) | test_short_unchopped and test_short, doc/notes/chop-on-and-off.md |

Without the chop the offset counts in both halves of every period, so a shorted input reads floor((200 mV - 2 Vnull)/LSB). With it the code reads the offset that the two chop states leave, a residual of under 1 mV. The usable input range at n=10 is ±(200 mV - 2 abs(Vos)), ±145 mV for a part at 3 sigma. The record with every seed and its misses is doc/notes/mismatch-record.md.

## Blocks

| Block | Content | Current at tt |
|---|---|---|
| core | Krummenacher transconductor with a second, crossed cell that cancels most of the cubic term, folded cascode output with self-ending wake-up boosts on its bias gates, CMFB by two degenerated NMOS pairs against vcmo with a slew assist, 2 x 2 pF MIM | 22.5 uA |
| mux | Transmission gates for input, reference direct and crossed and zero, with break-before-make drivers, and a low-Vt reset switch across intp and intn | leakage only |
| comparator | Resistor-loaded NMOS preamp, StrongARM latch, NOR output latch | 4.1 uA |
| bias | Beta multiplier on res_high_po with start-up and power-down, self-cascoded mirrors, a held ib_ota and ib_cmfb from two square-law stacks, vcmo reference | see the active current |
| controller | SystemVerilog, simulated in Icarus through d_cosim | not counted |

Block figures at the three corners, each from its own testbench, core extracted and the rest schematic (`signoff sim signoff/adc.toml core_dc cmfb chop_gap mux_dc comparator_tran bias_startup --corner tt,ss_cold,ff_hot`). The core_dc rows are from `signoff sim signoff/adc.toml core_dc --corner tt,ss_cold,ff_hot --at dem_state=0,1` on the core with the dem crossing (2026-12-24, both dem states alike but for K, which moves by 0.001, doc/notes/core-dem.md), the leak rows from `make dem-leak` the same day, the bias rows from the same day with the held bias (doc/notes/bias-held-current.md), the INL on the DC curves from the model bench of the CI run named under Specification, and the other rows from 2026-12-23, blocks that did not change since. The figures at the other crossings of the specification's ranges are in doc/notes/crossings-record.md.

| Figure | Budget | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Integrator step K | 0.75 at tt, 0.6 to 1.0 | 0.661 | 0.673 | 0.669 | core_dc |
| Gm (uS) | about 3 | 3.39 | 3.77 | 3.11 | core_dc |
| Integrating capacitance a side, MIM and wiring (pF) | | 2.04 | 2.30 | 1.79 | core_dc |
| Gm linearity, odd part of the curve, ideal 2 uA bias (%) | at most 0.29 | 0.073 | 0.214 | 0.052 | core_dc |
| INL at n=10 on the DC curves alone, through the bias block (LSB), 512 times the odd part | at most 1.5 | 0.38 | 1.09 | 0.25 | model |
| Rout·C at balance (ms) | at least 1 | 4.2 | 4.2 | 3.3 | core_dc |
| Rout·C, lowest over ±250 mV per side (ms) | at least 1 | 2.4 | 1.3 | 2.6 | core_dc |
| Rout·C over ±0.4 V of state, dem held low / toggling, transient (ms) | at least 1 | 4.69 / 2.40 | 4.18 / 2.25 | 3.88 / 2.03 | dem_leak |
| Overlap of the dem crossings (ns) | | 0.41 to 0.89 | 0.81 to 1.55 | 0.25 to 0.61 | dem_overlap |
| Output common mode (V) | 0.8 to 0.9 | 0.865 | 0.856 | 0.872 | core_dc |
| Core current (uA) | | 22.5 | 22.1 | 22.8 | core_dc |
| CMFB phase margin (deg), loop opened at cmc in the extracted netlist | at least 50 | 79.0 | 82.9 | 74.6 | cmfb |
| CMFB unity-gain frequency (MHz) | | 0.285 | 0.255 | 0.321 | cmfb |
| Chop break-before-make gap (ns) | above 0 (no overlap) | 4.9 | 7.5 | 3.7 | chop_gap |
| Mux Ron, 0.3 to 0.5 V (kohm) | under 5 at ss_cold | 1.50 | 2.72 | 1.14 | mux_dc |
| Reset switch Ron, 0.75 to 0.95 V (kohm) | under 100 at ss_cold | 6.9 | 36.8 | 4.4 | mux_dc |
| Reset switch leakage (pA) | under 10 at ff_hot | 0.55 | 0.53 | 1.01 | mux_dc |
| Mux break-before-make gap (ns) | 2 to 5 | 3.17 | 4.07 | 2.73 | mux_dc |
| Comparator decision for 1 mV (ns) | under 100 at ss_cold | 1.04 | 1.65 | 0.75 | comparator_tran |
| Comparator current (uA) | | 4.1 | 4.0 | 4.3 | comparator_tran |
| Bias settling (us) | 3 | 1.5 to 2.3 at every corner | | | bias_startup |
| ib_ota (uA) | within ±10 % of tt | 2.025 | 2.013 | 2.120 | bias_startup |
| ib_cmfb (uA) | half of ib_ota | 1.013 | 1.006 | 1.060 | bias_startup |
| vcmo (V) | 0.8 to 0.9 | 0.853 | 0.855 | 0.859 | bias_startup |

These figures are without mismatch. Under mismatch see Offset and mismatch below.

## Layout of the core

The integrator core is drawn by layout/core.py (gdstk, with Magic's sky130 device cells placed and wired by the script), `make layout`. Common-centroid groups hold the input pairs, the opposing cell, the tails, the fold sinks, the output sources and the 2 x 4 MIM array, with dummies at the edges of each group. The floorplan and the matched groups are in doc/notes/core-layout.md.

| Figure | Value | Run |
|---|---|---|
| Area (um2) | 43,646 (135.7 x 322.2 um) | `signoff run signoff/core.toml`, lvs |
| DRC, Magic full rules and KLayout | 0 errors | same, drc |
| LVS against cells/core.spice | 163 devices and 11 ports match | same, lvs |
| Wiring capacitance, extracted | 3,151 fF | same, pex |
| CMFB phase margin of the drawn core alone at tt, ss_cold, ff_hot (deg) | 78.9, 82.8, 74.5 | same, spec (cmfb, extracted) |
| Planted fault, a via dropped on one routing track | caught by lvs | same, faults |

![Layout of the integrator core](plots/core_layout.png)

## Plots

![Endpoint INL at n = 10 from the model at the three corners](plots/inl_n10.png)

![Chord Gm and the deviation of its odd part at the three corners](plots/gm_curve.png)

![Codes at n = 6 against the ideal staircase, transistors](plots/transfer_n6.png)

![Integrator state and decisions during one conversion, transistors](plots/state_tt.png)

The plots are made by `make plots` (doc/plots/make_plots.py) from the runs of the last `signoff run signoff/adc.toml`: the INL and the Gm curve from the model bench's sweeps (model, on the converter netlist with the core extracted), the codes and the state from the conversion runs (transistors, core extracted). The committed ones are from the clean-clone CI run of 2026-12-23 named in the README. The layout of the core is under Layout of the core.
