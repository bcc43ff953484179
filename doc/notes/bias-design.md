# Bias

The bias is a constant-gm beta multiplier. Two 1 uA branches are mirrored by a pfet_01v8 pair (W/L 4/4), and the NMOS pair is ratioed 1:8 (unit W/L 4/2 in weak inversion) with a 75 um res_high_po_0p35 (R1, about 75 kohm) under the wide side. The branch current is then about n·VT·ln 8 / R1, so it rises with temperature and follows the resistor corner, while the gm of weak-inversion devices biased from it stays nearly constant.

This note describes the PTAT bias as first built. The pair (now 32/2 units, R1 67 kohm), the self-cascoded pmos mirror and the held outputs for ib_ota and ib_cmfb have since changed, see doc/notes/bias-held-current.md. ib_comp and vcmo are still made as below.

Two more PMOS units copy the branch current, one into the reference branch of the output mirrors and one into the vcmo stack. The start-up sense reuses vbn.

The output mirrors are cascoded. Each mirror unit is an nfet_01v8 W/L 1/4 at gm/ID 10 (for matching) under an nfet_01v8_lvt W/L 4/0.5 cascode whose gate is vcmo. The reference branch has the same cascode, so the mirror drains sit at the same 0.26 to 0.37 V on both sides. ib_ota uses two units and ib_cmfb and ib_comp one each. The output current stays flat within 0.2 % for port voltages from 0.4 V up to vdd at every corner, which leaves a wide margin to the receiving diodes (vdd - 0.5 to vdd - 1.0 V).

## vcmo

vcmo is a PMOS unit current into a 110 um res_high_po_0p35 (R2, about 110 kohm) on top of a diode-connected nfet_01v8 W/L 1/4. The drop across R2 is (R2/R1)·n·VT·ln 8, which is PTAT and about 0.11 V. The diode's Vgs (about 0.74 V) falls at ff_hot and rises at ss_cold by nearly the same amount that the R2 drop moves the other way, so the sum stays within 11 mV over the three corners. The ratio R2/R1 and the diode size were chosen from a sweep of both at tt, ss_cold and ff_hot. vcmo only drives gates, and its source impedance of roughly 200 kohm settles a 120 fF load in tens of ns.

## Start-up and power-down

A start-up device (nfet W/L 1/1) pulls vbp down while its gate, kick, is high. kick is pulled up by two pfet_01v8 W/L 0.5/20 in series, one gated by pd and one by vcmo. From the zero-current state vcmo is at 0 V, so the pull-up is on and the start-up device injects current. Once the bias runs, a copy of M1 holds kick within a few millivolts of vss and the pull-up is nearly off because its gate is at 0.85 V.

With pd high, vbp is tied to vdd and vbn, vbo, vcmo and kick to vss, and the pull-up is off. Every gate then sits at a rail, either directly or through R2 (the vcmo diode).

## Results

Figures from the bias_startup testbench. The ib values are the final currents into diode-connected pfet_01v8_lvt loads, and the core current excludes the output currents.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_us (worse of the two cases) | 0.42 | 0.55 | 0.36 |
| settle after supply ramp (us) | 0.32 | 0.52 | 0.17 |
| settle after pd release (us) | 0.42 | 0.55 | 0.36 |
| ib_ota (uA) | 2.00 | 1.45 | 2.65 |
| ib_cmfb, ib_comp (uA) | 1.00 | 0.73 | 1.33 |
| vcmo (V) | 0.851 | 0.850 | 0.861 |
| core current (uA) | 4.0 | 2.9 | 5.4 |
| power-down current of the bias alone (nA) | 0.3 | 0.03 | 37 |

At a fixed corner, vcmo moves by less than 8 mV over a supply of 1.62 to 1.98 V, and ib_ota by at most 4.5 %. Six mismatch samples per corner gave vcmo from 0.842 to 0.869 V and ib_ota within 13 % of the nominal value of its corner. The start-up was also checked with 0.1 us and 20 us supply ramps.

## Testbench

benches/bias_startup.sp holds two copies of the bias with their loads. One sees a 1 us supply ramp with pd low, and the other has the supply up and leaves power-down at 2 us through a two-inverter buffer. For each case the settling time is the last time any output current or vcmo lies outside 2 % of its final value, counted from the end of the ramp or the pd edge. If ib_ota ends below 1 uA or vcmo below 0.5 V, the bias never started, and the case is charged the rest of the 42 us window so that the figure fails instead of going missing. tests/faults/bias_no_startup.patch ties the start-up gate to vbn, and the testbench then reports 41 us at every corner.
