# Bias

The bias is a constant-gm beta multiplier with a second loop that holds the transconductor's current. Two 1 uA branches are mirrored by a pfet_01v8 pair (W/L 4/4), and the NMOS pair is ratioed 1:8 (unit W/L 32/1 in weak inversion, both sides cascoded from vcmo) with a 66 um res_high_po_0p35 (R1, about 66 kohm) under the wide side. The branch current is then about n·VT·ln 8 / R1, so it rises with temperature and follows the resistor corner, while the gm of weak-inversion devices biased from it stays nearly constant.

PMOS units copy the branch current into the vcmo stack, into the reference of the PTAT output mirror and into R3 of the held loop. The start-up sense reuses vbn.

ib_ota (two units) and ib_cmfb (one unit) come from the held loop, low-Vt W/L 2/20 units whose gate is a diode stack plus a ratioed PTAT drop across R3 (doc/notes/bias-held-current.md). They hold within -3.0 to +5.1 % of their tt value over the corners and crossings. ib_comp stays PTAT, from an nfet_01v8 W/L 1/4 unit at gm/ID 10 on the PTAT reference. Every output unit sits under an nfet_01v8_lvt W/L 4/0.5 cascode whose gate is vcmo, as does its reference, so the drains of reference and outputs sit at the same 0.25 to 0.38 V.

## vcmo

vcmo is a PMOS unit current into a 110 um res_high_po_0p35 (R2, about 110 kohm) on top of a diode-connected nfet_01v8 W/L 1/4. The drop across R2 is (R2/R1)·n·VT·ln 8, which is PTAT and about 0.11 V. The diode's Vgs (about 0.74 V) falls at ff_hot and rises at ss_cold by nearly the same amount that the R2 drop moves the other way, so the sum stays within 5 mV over the three corners (11 mV with the 75 um R1 and 4/2 pair before the held loop). The ratio R2/R1 and the diode size were chosen from a sweep of both at tt, ss_cold and ff_hot. vcmo only drives gates, and its source impedance of roughly 200 kohm settles a 120 fF load in tens of ns.

## Start-up and power-down

A start-up device (nfet W/L 1/1) pulls vbp down while its gate, kick, is high. kick is pulled up by two pfet_01v8 W/L 0.5/20 in series, one gated by pd and one by vcmo. From the zero-current state vcmo is at 0 V, so the pull-up is on and the start-up device injects current. vcmo rises through xm5p and turns on the cascodes of the pair. Once the bias runs, a W/L 4/2 sense device on vbn holds kick within 41 mV of vss at every corner, and the pull-up is nearly off because its gate is at 0.85 V. The held loop has no zero state of its own and starts with the PTAT branch.

With pd high, vbp and vhp are tied to vdd and vbn, vbo, vcmo, kick, vbh and ha to vss, and the pull-up is off. Every gate then sits at a rail, either directly or through R2 (the vcmo diode).

## Results

Figures from the bias_startup testbench (`signoff sim signoff/adc.toml bias_startup --corner tt,ss_cold,ff_hot -j 3`). The ib values are the final currents into diode-connected pfet_01v8_lvt loads, and the core current excludes the output currents. The figures of the PTAT design before the held loop are in parentheses. The crossings are in doc/notes/bias-held-current.md.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_us (worse of the two cases) | 2.29 (0.42) | 2.59 (0.55) | 2.02 (0.36) |
| settle after supply ramp (us) | 2.13 (0.32) | 2.50 (0.52) | 1.74 (0.17) |
| settle after pd release (us) | 2.29 (0.42) | 2.59 (0.55) | 2.02 (0.36) |
| ib_ota (uA) | 2.00 (2.00) | 2.01 (1.45) | 2.10 (2.65) |
| ib_cmfb (uA) | 1.00 (1.00) | 1.01 (0.73) | 1.05 (1.33) |
| ib_comp (uA) | 0.99 (1.00) | 0.74 (0.73) | 1.29 (1.33) |
| vcmo (V) | 0.849 (0.851) | 0.853 (0.850) | 0.854 (0.861) |
| core current (uA) | 7.0 (4.0) | 5.8 (2.9) | 8.7 (5.4) |
| power-down current of the testbench's powered-down copy (nA) | 0.52 (0.52) | 0.03 (0.03) | 73.9 (73.9) |

At a fixed corner, ib_ota moves by at most 1.3 % over a supply of 1.62 to 1.98 V (it was 4.5 %), and vcmo by about 1 mV. The held loop costs 3 uA (the R3 branch, the held diode and the unit returned to the stack).

## Testbench

benches/bias_startup.sp holds two copies of the bias with their loads. One sees a 1 us supply ramp with pd low, and the other has the supply up and leaves power-down at 2 us through a two-inverter buffer. For each case the settling time is the last time any output current or vcmo lies outside 2 % of its final value, counted from the end of the ramp or the pd edge. If ib_ota ends below 1 uA or vcmo below 0.5 V, the bias never started, and the case is charged the rest of the 42 us window so that the figure fails instead of going missing. tests/faults/bias_no_startup.patch ties the start-up gate to vbn, and the testbench then reports 41 us at every corner.
