# Model bench

The model (model/adc.py) follows the converter clock by clock: per clock the state moves by (I(v) + I_leak(s)) x 125 ns / C, with I(v) the transconductor's own I-V curve in the chop state of that period, I_leak(s) its output current against the state at zero input, and C the integrating capacitance per side. The comparator decides at the start of clock 3 with its offset and noise, the reference window takes -Vref or +Vref from that decision, the residue sign follows one zero-input clock, and code = up - (residue negative), saturated. benches/model.py takes every curve from the converter netlist at the corner it is given, core extracted and the rest as schematic, through the real bias block:

| Quantity | Where it comes from |
|---|---|
| I(v), chop low and high | DC sweep of the differential input over ±250 mV in 10 mV steps, the state held at zero by a source between intp and intn (the CMFB keeps the common mode) |
| I_leak(s) | DC sweep of that source over ±1 V in 50 mV steps at zero input, less its value at zero state |
| C | the step of the state over 500 ns of a 200 mV input after a clamp opens, C = I(200 mV) x 500 ns / step |
| Comparator offset | minus the state at which the preamp's output crosses zero on the same state sweep (the latch's own offset, divided by the preamp's gain, is left out) |
| Comparator noise | .noise of the preamp output, integrated over 1 kHz to 10 GHz and divided by the gain at 1 kHz |
| Window edges | the period deck (benches/period.py) at the same corner: the state change of every window, less the DC current times T/2 over C, in groups of periods whose references follow an ideal loop at 0, ±30, ±60, ±90, ±120, ±150, ±180 and ±200 mV in both chop states, for an input window after each reference and a reference window of each sign after an input window that followed each reference; the chop swap's own excess and its share of the state from two swaps; an agreement run measures its own input and 0 mV |
| Transconductor noise | .noise of Iop - Ion referred to the input, 1 Hz to 100 MHz, weighted by the conversion's filter (both halves of every period, sign flipped at the chop) |

Per window the model adds the edge charge at the window's start, at the input level of the period and in its chop state (doc/notes/window-edges.md). With vin_mv set, a transistor conversion at n = 6 from the same netlist runs after the sweeps, agreement_lsb is the difference of the two codes, and fraction_agreement_lsb the difference of the fractional codes, the model's read from its own period steps as benches/conversion_fraction.py reads the transistors'. Both conversions of the model are then noise-free, as the transient is, so an agreement run leaves the noise analyses out. It takes the transconductor's current at its input, at 0 and at both references alone, which is all that a conversion at one input uses, and its state sweep runs over ±0.6 V in 0.1 V steps, which holds the 2.25 K Vref that a conversion at n = 6 reaches. The agreement runs take their decks one at a time, because signoff already keeps one run on every core; the three INL runs take theirs side by side. inl_dc_lsb is the INL of the same model without the edge charges, printed for comparison.

Whole transistor conversions at n = 8 and 10 at tt and ss_cold are set against the model's codes by `make inl-transistors`, outside CI, into doc/notes/inl-transistors.md; that record has not been run on this design yet.

## Results

The clean-clone CI run of 2026-12-24 named in the README gave:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| INL at n = 10 with the window edges (LSB) | 2.944 | 7.968 | 1.806 |
| INL at n = 10 on the DC curves alone (LSB) | 0.687 | 2.988 | 0.692 |
| Transition noise at n = 10, .noise estimate (LSB rms) | 0.177 | 0.160 | 0.189 |
| K from the step | 0.649 | 0.553 | 0.771 |
| Peak state of the model's conversions at n = 10 (mV) | 311 | 268 | 370 |
| Model against transistor codes at the seven inputs (LSB) | 1 at +180 mV, else 0 | all 0 | all 0 |
| Model against transistor fractional codes, worst of the seven inputs (LSB) | 0.103 at +180 mV | 0.099 at +180 mV | 0.135 at +180 mV |

The fractional codes at every input are in the README and in doc/notes/window-edges.md. Before the edge charges the model's codes agreed as well, because one LSB at n = 6 is 6.25 mV, but its fractional codes were up to 0.37 LSB off.

## INL at ss_cold

The odd part of the Gm curve, read from the model bench's own sweep, is 0.134 % at tt, 0.591 % at ss_cold and 0.135 % at ff_hot, and the INL follows it by the 512-times rule. core_dc had read 0.198 % at ss_cold, because it feeds the core an ideal 2 uA. Through the bias block the transconductor gets 1.45 uA at ss_cold (bias_startup), its overdrive drops, and the main cell compresses sooner than the opposing cell's cancellation was set for. The INL row is met by 0.01 LSB and the stretch row is missed. To check the cause, core_dc was run with ideal bias currents of 1.45, 2.0 and 2.65 uA for ib_ota (half as much for ib_cmfb), the currents that the bias block gives at ss_cold, tt and ff_hot (core extracted, 2026-12-24):

| ib_ota | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.45 uA | 0.234 % | 0.592 % | 0.107 % |
| 2.0 uA | 0.134 % | 0.198 % | 0.117 % |
| 2.65 uA | 0.182 % | 0.353 % | 0.135 % |

At 1.45 uA core_dc reads 0.592 % at ss_cold, as the model bench did through the bias block, so the current alone explains the miss. The cancellation of the cubic term is tuned at 2 uA and is sharpest at ss_cold. The bias is a weak-inversion constant-gm cell, so its current is PTAT over R (n VT ln 8 / R1): VT falls by 22 % from 27 C to -40 C and res_high_po is high at ss_cold, which gives 1.45 uA. With 2 uA at every corner, the odd part would be 0.13 to 0.20 %, about 1 LSB of INL at n=10. The fix belongs to the bias, a current for the transconductor that holds near 2 uA over the corners (for example a reference whose temperature coefficient offsets that of VT, or a resistor whose corner runs the other way), or to the core, a cancellation that holds from 1.45 to 2.65 uA. This measurement is the analysis, not an attempt; no attempt is recorded yet, and the item stays on the open list.

## Failures on the way

- An ideal switch reads as open in ngspice's .ac and .noise, so the clamp that opens for the step made the transconductor's noise read 2.6 nV/sqrt(Hz) and the comparator's nothing useful. The step now has its own deck, and the sweep deck holds the state with a plain source.
- The comparator's input-referred density was first integrated to 10 GHz, where the preamp has no gain left, which gave 1.4 mV rms. The output noise is now integrated and divided by the low-frequency gain (0.59 mV rms at tt).
- .noise takes the gain from the input source's ac value, and the state source had ac 0: the comparator noise read 1e14 V. The deck sets ac 1 on the state source for that run only.
- Every DC point of the converter needs gmin stepping in HSPICE compatibility mode, which the runs use, about 0.4 to 0.6 s a point; 304 points took about 125 s a run with two runs side by side. The grids were made coarser (10 mV and 50 mV).
- The first planted model fault, the opposing cell's drains left uncrossed, doubled K; the state then left the ±0.6 V state sweep and the bench stopped with an error, which is no catch. The state sweep now spans ±1 V, and the fault is now the opposing cell's tails wired to pdb (tests/faults/ota_opposing_tails_on_pdb.patch), which reads 10.2 LSB at tt.
