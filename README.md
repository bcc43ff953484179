# Monitor ADC

A duty-cycled 10-bit first-order incremental ADC with a continuous-time gm-C integrator, for the diagnostics monitor of an optical transceiver in SKY130. It reads laser bias, received power, temperature and supply from a ±200 mV differential input at 0.4 V common mode against a 200 mV reference, with a resolution of 6 to 12 bits set by pin n, and it wakes from power-down ready to convert in 10 us. A Krummenacher linearized PMOS-input transconductor drives two grounded MIM capacitors. Each 1 us period integrates the input in its first half and the reference in its second half, with the reference sign chosen by the comparison made one clock before the input window ends, so one reference and a set of inversion switches serve both signs. After 2^n periods the code is the number of positive decisions less one if the residue is negative. Halfway through each conversion the core crosses the transconductor's inputs and outputs together (the offset chop), so its offset cancels in the count, and every period it swaps the fold sinks and output sources between the two sides (dem), so their mismatch cancels over every two periods in the state as well.

The analog blocks are hand-written SPICE on sky130_fd_pr, and the conversion controller is SystemVerilog that runs inside ngspice through d_cosim and Icarus. The integrator core is drawn (layout/core.py), passes DRC and LVS, and every converter row simulates its extraction; the mux, comparator and bias are simulated from their schematics. A Python model of the converter (model/) takes the core's I-V curves, output current and noise from block sweeps of the same netlist at each corner, and the charge that every window edge adds beyond the DC current from a period deck of the whole converter whose references follow an ideal loop (benches/period.py), and gives the INL and transition noise at n=10. The transconductor settles for tens of nanoseconds after each window edge, mostly its degeneration midpoints, and what that leaves over a period bows the transfer curve, so a model on the DC curves alone reads the INL several times too low (doc/notes/window-edges.md). The degeneration units are small to keep that bow down, and the bias holds the transconductor's current over the corners. The controller has a self-checking testbench and a reset test in Icarus and goes through the stock OpenROAD flow on sky130hd. What is still open is in signoff/pending.

```
  vinp vinn refp refn vcm            enable start n[3:0] test chop_en dem_en clk rst_n
    |    |    |    |   |                                        |
 +--v----v----v----v---v---+ otap/otan +----------------------+ |
 | mux: input, reference   |---------->| core (drawn):        | |
 | direct / crossed, zero, |           | input crossing, OTA, | |
 | integrator reset switch |<----------| sink/source crossing,| |
 +------------^------------+ intp/intn | output crossing,     | |
              |                        | CMFB, 2 x 2 pF MIM   | |
              |                        +----^-------+---------+ |
              | sel_in sel_refd sel_refx    | chop  | intp/intn |
              | sel_zero int_reset          | dem   |           |
              |                             |  +----v---------+ |
 +------------+---------------------+-------+  | comparator:  | |
 | controller (SystemVerilog, Icarus |<--------| preamp+latch | |
 | in ngspice via d_cosim)           | strobe->+--------------+ |
 | code[11:0] ready busy done sdo    |<-------------------------+
 +------------+---------------------+
              | pd
 +------------v---------------------+
 | bias: beta multiplier, start-up,  |--> ib_ota, ib_cmfb, ib_comp, vcmo
 | power-down, held ib_ota/ib_cmfb   |
 +-----------------------------------+
```

## Results

Figures from the last whole run, `make test` on a clean clone of the commit "Converter rows with dem toggling; open items for dem, the tails and the INL stretch at ss_cold" (merged) with an empty HOME (2026-12-24), which runs `signoff run signoff/core.toml` and `signoff run signoff/adc.toml`. Both ended SIGNOFF PASS, every binding row met and every planted fault caught, and 397 tests passed. The stretch row of INL missed at ss_cold, which gates nothing and stands on the open list. Every converter row runs with dem_en high, so the fold sinks and output sources swap sides every period. The corners are those of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). Netlist: "extracted core" means the core from the Magic extraction of its layout with wiring capacitance, and the mux, comparator and bias from their schematics (signoff's own table calls a row with any schematic block "met on the schematic"); "model" means model/adc.py on block sweeps and the period deck of that netlist at the same corner.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | State |
|---|---|---|---|---|---|---|
| Wake-up to bias within 2 % and common mode within 5 mV (us) | at most 10 | 6.10 | 6.32 | 5.91 | extracted core | met |
| Power-down current of the analog blocks (uA) | at most 1 at ff_hot | | | 0.144 | extracted core | met |
| Active current (uA) | at most 80 at tt | 36.9 | | | extracted core | met |
| Conversion at n=6, seven inputs, worst code error (LSB) | at most 1 | 1 | 1 | 0 | extracted core | met |
| The same, worst fractional error (LSB) | | 0.23 | 0.20 | 0.26 | extracted core | |
| Conversion at n=6 at typical (conversion_typical) | at most 1 | 1 | | | extracted core | met |
| Test-mode shorted input against the code predicted from Vnull, three seeds (LSB) | at most 1 | 0, 1, 1 | | | extracted core | met |
| CMFB phase margin (deg) | at least 50 | 79.0 | 82.9 | 74.6 | extracted core | met |
| CMFB phase margin of the drawn core alone, signoff/core.toml (deg) | at least 50 | 79.0 | 82.9 | 74.6 | extracted | met, SIGNOFF PASS |
| Bias start-up, supply ramp and power-down release (us) | at most 10 | 1.72 | 2.26 | 1.49 | schematic | met |
| INL at n=10 with the window edges (LSB) | at most 3 | 1.33 | 1.60 | 1.49 | model | met |
| INL at n=10 on the DC curves alone, for comparison (LSB) | | 0.38 | 1.09 | 0.25 | model | |
| INL at n=10, stretch (LSB) | at most 1.5 | 1.33 | 1.60 | 1.49 | model | missed at ss_cold |
| Transition noise at n=10 (LSB rms) | under 0.5, stretch | 0.17 | 0.17 | 0.18 | .noise estimate | met |
| Model against transistor codes at n=6, seven inputs (LSB) | at most 1 | 1 | 1 | 0 | model, extracted core | met |
| Model against transistor fractional codes at n=6, seven inputs (LSB), project row | at most 0.1 | 0.081 | 0.070 | 0.041 | model, extracted core | met |
| Peak state of the model's conversions at n=10 (mV) | under 500 | 315 | 315 | 330 | model | |
| Controller bench, failed checks, and outputs unknown after reset | 0 and 0 | 0, 0 | | | Icarus | met |
| Controller through OpenROAD on sky130hd: violations, worst setup and hold slack at slow and fast with 5 % derate (ns) | 0, at least 0 | 0, 89.6, 0.142 | | | flow | met |

The transistors' fractional codes bow away from the ideal, by up to +0.19 LSB at +120 mV at tt, and back toward zero at ±180 mV. The DC curves do not show this. It comes from the transconductor's own settling after every window edge, most of it the two degeneration midpoints, whose DC voltage is an even function of the input and which must move at every edge (doc/notes/window-edges.md, doc/notes/degeneration-midpoint.md). The period bench (benches/period.py) measures the charge of six kinds of window edge in groups of periods that follow an ideal loop, and the chop swap's own charge and its share of the state, and the model adds them window by window. The degeneration units were made smaller, which halved the bow, and the bias now holds the transconductor's current within -2.3 to +5.0 % over the corners and crossings (doc/notes/bias-held-current.md), which took the INL at ss_cold from 7.97 LSB to 1.33 LSB (1.44 LSB since the period deck of the INL runs was split in four, see below). Fractional codes at n=6:

| Fractional code at n=6 | -180 | -120 | -60 | 0 | +60 | +120 | +180 |
|---|---|---|---|---|---|---|---|
| tt, transistors | 3.153 | 12.629 | 22.351 | 31.979 | 41.702 | 51.426 | 60.899 |
| tt, model | 3.161 | 12.625 | 22.355 | 32.060 | 41.722 | 51.426 | 60.859 |
| tt, model on DC curves | 3.192 | 12.807 | 22.425 | 32.003 | 41.576 | 51.193 | 60.808 |
| ss_cold, transistors | 3.134 | 12.636 | 22.374 | 31.974 | 41.665 | 51.404 | 60.905 |
| ss_cold, model | 3.149 | 12.639 | 22.382 | 32.045 | 41.678 | 51.403 | 60.871 |
| ss_cold, model on DC curves | 3.176 | 12.831 | 22.468 | 32.003 | 41.532 | 51.169 | 60.824 |
| ff_hot, transistors | 3.137 | 12.600 | 22.332 | 32.091 | 41.735 | 51.463 | 60.929 |
| ff_hot, model | 3.135 | 12.592 | 22.340 | 32.076 | 41.751 | 51.467 | 60.889 |
| ff_hot, model on DC curves | 3.194 | 12.792 | 22.406 | 32.004 | 41.594 | 51.208 | 60.806 |

With dem toggling, the model and the transistors fall on either side of the edge between codes 31 and 32 at 0 mV at tt and ss_cold (32.06 against 31.98), hence the one-code model agreement there. Without dem, the last run before it read fractional errors of up to 0.19 LSB and model agreement within 0.024 LSB (doc/notes/core-dem.md). The test-mode codes sit on the same edge: with the chop, the two null inputs cancel to microvolts and the prediction is floor(200 mV/6.25 mV) = 32 less whatever sign they leave, so one seed reads 31 and two read 32 against 31 predicted.

On the design before dem, whole transistor conversions at n=8 at four inputs and at n=10 at +120 mV, at tt and ss_cold, agreed with the model's codes exactly and with its fractional codes within 0.09 LSB (`make inl-transistors`, doc/notes/inl-transistors.md), and at the eight crossings of the specification's ranges the model's INL at n=10 was 0.85 to 1.55 LSB, the 1.55 LSB at ff, 1.62 V, 85 C, and ib_ota 1.98 to 2.13 uA (`make crossings`, doc/notes/crossings-record.md); neither has run with dem. The three test-mode seeds read codes 31, 32 and 32. The planted faults: the bias start-up fault (tests/faults/bias_no_startup.patch) was caught by bias_startup, a dropped via in the core's layout (tests/faults/core_layout_dropped_via.patch) by lvs, the chop switched one period late (tests/faults/controller_chop_late.patch) by logic_bench, and the opposing cell's tails wired to pdb (tests/faults/ota_opposing_tails_on_pdb.patch) by the INL row.

Time: the whole CI run took 1828 s (30.5 min) on eight cores, over the 20 minutes of the verification-time budget, so it stays on the open list. signoff's rows took 1421 s and its planted faults 313 s. The 21 conversions and 3 power runs start together and took 169 to 694 s and 196 to 201 s each, the 24 model runs 185 to 322 s each, test_short 333 to 355 s each and the flow 266 s (doc/notes/cpu-time.md). The run before dem took 1721 s (28.7 min). Since then the model bench takes its block curves from ramps in a transient in place of DC sweeps, and the converter has the dem crossing and its drivers, which toggle every period.

### Offset and mismatch

The chop cancels the transconductor's offset in the code but not in the input range, and dem cancels the mismatch of the fold sinks and output sources in the state as well. `make mismatch SEEDS=30` (its two signoff sim commands, run on 2026-12-24 with core_dc in both dem states) converted at n=6 at tt with chop_en and dem_en high over 30 fixed mismatch seeds at -180, 0 and +180 mV, on the core extracted from its layout, and read each seed's raw offset Vnull from core_dc as the mean of its two dem states, which a conversion integrates for equal times (doc/notes/mismatch-record.md, written by tools/mismatch_record.py):

| Figure | Value | Budget | State |
|---|---|---|---|
| Seeds with all three inputs within 1 LSB | 30 of 30 | every seed | met |
| Raw offset Vnull with dem, mean and sigma over 30 seeds (mV) | -0.45, 6.05 | sigma under 4, aim 3 | missed, on the open list |
| Residual offset with the chop, sigma (mV) | 0.67 | under 1 | met |
| Input range at n=10, ±(200 mV - 2 x 3 sigma of Vnull) | ±164 mV | ±176 mV or more | missed |
| Largest peak state (mV) | 407, seed 4 | under 500 | met |

Before dem, on the design before the smaller degeneration units and the held bias, the same record with every block as schematic read a Vnull sigma of 9.11 mV, ±145 mV of range at n=10 and a peak state of 748 mV (seed 10 at -180 mV). What dem leaves is the input pairs and their tails, which have not grown yet (finding 15 of the design review), and a single dem state on its own still reaches ±26 mV. The same 30 seeds with dem_en low have not been run. At 0 mV, on the edge between codes 31 and 32, each seed reads 31 or 32 (doc/notes/fraction-near-code-edge.md). Three parts converted with the chop off (test_short_unchopped, doc/notes/chop-on-and-off.md) show the offset counted twice.

### The drawn core

![Layout of the integrator core](doc/plots/core_layout.png)

The core (transconductor, CMFB, both chop crossings, the dem crossings with their drivers and the 2 x 4 MIM units) measures 135.7 x 352.8 um, with common-centroid input pairs, tails, sinks, output sources and capacitor array (doc/notes/core-layout.md, doc/notes/core-dem.md). Magic and KLayout DRC: 0 errors; LVS: 183 devices and 12 ports match (signoff/core.toml, same run). The wiring adds about 10 % to the integrating capacitance, which lowers K to 0.66 at tt.

### Blocks and crossings

Block figures (K, Gm, odd-part linearity, Rout·C, switch Ron, gaps, comparator speed, bias settling) at the three corners are in the [datasheet](doc/datasheet.md), each from its own testbench. At the other crossings of the specification's ranges (doc/notes/crossings-record.md, `make crossings`, extracted core) three budgets of the design are missed and listed in signoff/pending: K of 0.543 and 0.596 (budget 0.6 to 1.0) at ff with high passives and at tt at 85 C, and the lowest Rout·C over the swing of 0.05 ms and 0.76 ms (budget 1 ms) at 1.62 V with fast transistors at 85 C and with slow ones and low passives. The mux's break-before-make gap stays inside 2 to 5 ns at every crossing, 2.15 ns at its shortest (ss, 1.62 V, -40 C, low passives) and 4.36 ns at its longest (ff, 1.98 V, 85 C, high passives).

![Codes and errors at n = 6 at the three corners](doc/plots/transfer_n6.png)


## Getting started

The machine needs ngspice (45, with d_cosim and the Icarus shim), Icarus Verilog, Magic, Netgen and KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under `FLOW_HOME`, Python 3 with pip, the SKY130 kit under `PDK_ROOT` (sky130A), and `signoff`, the project's sign-off command. `make setup` checks that these are on the path and installs the Python packages (numpy, pytest, gdstk, matplotlib). Both commands below run it first.

| Command | What it does |
|---|---|
| `make conversion` | Builds the controller and the core's layout, and converts the seven inputs of the conversion row at tt on the whole converter with the extracted core (`signoff sim`), printing each code, its error and its fractional error |
| `make test` | Builds the controller, the gm/ID tables and the core's layout, runs `signoff run signoff/core.toml` and `signoff run signoff/adc.toml` whole, then the project's own tests with pytest, then prints signoff/pending. CI (`.ci/run`) calls this |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending. In the last run both the drawn core alone (signoff/core.toml) and the converter (signoff/adc.toml) are SIGNOFF PASS.

Other targets: `make layout` (build/layout/core.gds and doc/plots/core_layout.png), `make tables` (gm/ID and delay tables in build/sizing), `make back-to-back` (two conversions with enable held high, see doc/notes/back-to-back.md), `make mismatch` (the conversion at n=6 at -180, 0 and +180 mV and the raw offset over 30 mismatch seeds at tt, recorded in doc/notes/mismatch-record.md, with SEEDS and CORES to change the count and the cores), `make crossings` (each block's testbench at the crossings of the specification's ranges that the three corners leave out, configured in benches/crossings.toml and recorded in doc/notes/crossings-record.md), `make test-mode` (the whole test mode with its serial stream on the converter at tt, doc/notes/test-mode-stream.md), `make model-range` (the input range at n=10 with the raw offset at ±3 sigma, from the model, doc/notes/model-range.md), `make inl-transistors` (whole transistor conversions at n = 8 at -120, -60, +120 and +137.3 mV and at n = 10 at +120 mV, at tt and ss_cold, against the model's codes from a model run of the same corner, recorded in doc/notes/inl-transistors.md; all runs side by side on CORES cores, where the two runs at n = 10 set the time), `make plots` (the datasheet plots from the last run), and `signoff sim signoff/adc.toml BENCH --corner tt` for one testbench at one corner while designing (core_dc, cmfb, chop_gap, mux_dc, comparator_tran, bias_startup, power, conversion, test_short, test_short_unchopped, model, period, logic, flow, test_mode, back_to_back, and conversion_long and model_blocks for `make inl-transistors`); `signoff sim signoff/adc.toml period --corner tt` prints the edge charges over the whole grid, and with `--at vin_mv=V` at one input. The conversion deck takes its resolution from the parameter bits (6 unless set, for example `--at bits=8`).

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | One block a file: core (ota, chop, cmfb), mux, comparator, bias, and the top level adc |
| rtl/ | controller.sv and the d_cosim wrapper |
| model/ | adc.py, the model of the converter |
| flow/ | config.mk, constraint.sdc and run.py for the stock OpenROAD flow on sky130hd |
| benches/ | ngspice testbenches, the controller bridges and clock, the command benches (test_short, cmfb, model, logic), the controller's testbenches in benches/logic/ and the crossings configuration |
| layout/ | core.py, the gdstk script that draws the core |
| sizing/ | gm/ID and delay tables from ngspice sweeps |
| signoff/ | adc.toml and core.toml, the locked limits adc.limits.toml and core.limits.toml, and pending |
| tools/ | setup, and the writers of the mismatch, crossings, model-range and inl-transistors records |
| tests/ | pytest for the project's own measurements, ideal stand-in cells in tests/cases/, the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes and plots |
