# Fractional code near a code edge

The fraction that benches/conversion_fraction.py reads from the final integrator state has a known-answer test on an ideal stand-in (+1 mV reads +0.16 LSB at n=6, -1 mV reads -0.16), and for an ideal integrator it is exactly (Vin + 200 mV)/LSB whatever the sequence of decisions, because the final state is K(N Vin + (N - 2 up) Vref).

On transistors at 0 mV, which lies exactly on the edge between codes 31 and 32, the fraction error was never near zero. In the clean-clone CI run of 2026-12-23 it was +0.075, +0.076 and +0.072 LSB at tt, ss_cold and ff_hot, all with code 32. In `make mismatch SEEDS=30 NETLIST=schematic` every seed at 0 mV read either code 32 with an error of +0.067 to +0.10 LSB or code 31 with -0.067 to -0.10 LSB (doc/notes/mismatch-record.md). About 0.08 LSB of final state, 19 mV at a code step of 242 mV, thus follows the residue's sign.

The cause is the chop swap. After every window edge the transconductor's output current lags its gates by about 30 ns, and about 8 mV of a reference window's charge arrives in the first 50 ns of the next window. At the one swap of a conversion the inner nodes still hold the last reference while both crossings turn the signal around, so that spill reaches the capacitors with the opposite sign, about 16 mV of state, and the swap's own switch charge adds about 2 mV. In a conversion at 0 mV at tt the first period after the swap carried 18.4 mV more than the edges of a settled chop state give, which is the +0.075 LSB. Its sign follows the last reference before the swap, and so does the code edge that the residue lands on, which is why the error follows the code edge. The period bench measures the swap, and the model takes it (doc/notes/window-edges.md). The comparator's kickback, removed in a copy of the period deck, moved the edge charges by under 0.1 mV.
