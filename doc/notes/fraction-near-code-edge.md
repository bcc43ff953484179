# Fractional code near a code edge

The fraction that benches/conversion_fraction.py reads from the final integrator state has a known-answer test on an ideal stand-in (+1 mV reads +0.16 LSB at n=6, -1 mV reads -0.16), and for an ideal integrator it is exactly (Vin + 200 mV)/LSB whatever the sequence of decisions, because the final state is K(N Vin + (N - 2 up) Vref).

On transistors at 0 mV, which lies exactly on the edge between codes 31 and 32, the fraction error was never near zero. In the clean-clone CI run of 2026-12-23 it was +0.075, +0.076 and +0.072 LSB at tt, ss_cold and ff_hot, all with code 32. In `make mismatch SEEDS=30 NETLIST=schematic` every seed at 0 mV read either code 32 with an error of +0.067 to +0.10 LSB or code 31 with -0.067 to -0.10 LSB (doc/notes/mismatch-record.md). About 0.08 LSB of final state, 19 mV at a code step of 242 mV, thus follows the residue's sign.

Not explained yet. It is too large for the comparator's kickback (0.4 mV) and for the offset current during the zero-input clock (about 2 mV at a Vnull of 10 mV), and it does not come from mismatch, since the nominal runs show it too. The code is right in every case (the error of 1 LSB at 0 mV is the edge), so no row depends on it, but the residual offset that test_short reads from the same fraction carries it: the residual offsets of +0.5 to +0.7 mV on three seeds are about 0.08 LSB (0.5 mV). The next step is to read the state at every clock of the last period and the residue clock, and see where the 19 mV enter.
