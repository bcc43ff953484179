# Held current for the transconductor

This note records a bias that holds the transconductor's and the CMFB's currents near 2 uA and 1 uA over process, supply, temperature and the resistor corner, with the comparator on the PTAT current of the beta multiplier. It met its budget in every transient run, but it is not in cells/bias.spice, because it broke the DC sweeps of the model bench at ss_cold (see Failure below). cells/bias.spice keeps the PTAT bias of doc/notes/bias-design.md, and the held current stays on the open list.

## Design

A current set by a voltage across a res_high_po resistor follows the resistor corner, and res_high_po moves by +14 % and -15 % (325 ohm/sq, +45 and -48 at high and low). A sum of a PTAT and a Vgs/R current can cancel the temperature drift but not that corner. ss_cold and ss_rc_low differ only in the resistor corner, so any such current differs by 34 % between them. We therefore set the current with a MOS square law and use the resistors only in ratio.

The output units (xh, xo1 to xo3) are low-Vt W/L 2/20 at 1 uA, about 0.3 V of overdrive. Their gate vbh is the voltage of a diode stack (node ha) plus the drop across R3:

vbh = Vgs_stack(I_held) + I_ptat x R3

I_ptat x R3 is (R3/R1) n VT ln 8, a PTAT 0.26 V at tt that follows no resistor corner, because R3 carries the PTAT current between a source (xhs) and an equal sink (xhsm), so none of it reaches the stack. The stack carries the held current itself, returned by xhp and xhk, which makes a second loop. Its gain is about 2 n VT / Vov of the output unit, near 0.25, so it has one operating point. A trickle of about 0.05 uA from xht keeps the stack conducting whatever the mismatch of source and sink, so the loop starts as soon as the PTAT branch does and has no zero-current state of its own.

Temperature and process are held by the choice of the stack. With regular-Vt diodes alone, the voltage that the output units need over the stack grows slower than PTAT (a cold end 4 to 8 % above the line through 0 K), and with low-Vt outputs over regular-Vt diodes it grows faster. The stack mixes the two: 17 regular-Vt fingers of 2/1.9 and 6 low-Vt fingers of 0.85/1.9 in parallel, all in weak inversion. The finger counts and widths were fitted over the three corners and the eight crossings, and both kinds have the same length, so that their short-channel shifts in sf and fs stay alike.

The PTAT branch changed in two ways. The 1:8 pair went from 4/2 to 32/1 units, because in moderate inversion the drop across R1 grows with the current, and the PTAT voltage across R3 moved with the resistor corner by 3 % (by 1.4 % at 32/1). Both sides of the pair are now cascoded by low-Vt devices with their gate on vcmo, which took the sensitivity of the branch current to the supply from 4.3 % to 0.5 % over 1.62 to 1.98 V at ss_cold. R1 went from 75 to 66 um to keep 1 uA a branch at tt, and vcmo stays at 0.85 V with R2 and the diode as they were.

## Power-down and start-up

With pd high, vhp is tied to vdd as vbp is, and vbh and ha to vss with vbn, vbo, vcmo and kick. Every gate is then at a rail. The internal source and drain nodes between two off devices (n1, n2, nh and the output mirror nodes) are no gates and sit at vss through their junctions.

From the zero state the existing start-up raises the PTAT branch. vcmo then rises through xm5p and turns on the cascodes. The held loop follows, because the trickle and the source current lift ha and vbh. The gate area on vbh (four 2/20 units) is charged by about 1 uA through R3, and the whole bias settles within 2.8 us at every corner and crossing.

## Results

From `signoff sim signoff/adc.toml bias_startup --corner tt,ss_cold,ff_hot -j 3` and `signoff sim benches/crossings.toml bias_startup -j 3 --out build/crossings_bias`. The deviation is from ib_ota at tt.

| Corner | ib_ota (uA) | Deviation | ib_cmfb (uA) | ib_comp (uA) | vcmo (V) | settle_us |
|---|---|---|---|---|---|---|
| tt | 2.002 | 0 | 1.001 | 0.991 | 0.849 | 2.29 |
| ss_cold | 2.014 | +0.6 % | 1.007 | 0.737 | 0.853 | 2.59 |
| ff_hot | 2.099 | +4.8 % | 1.049 | 1.289 | 0.854 | 2.02 |
| ss_cold_hv | 2.040 | +1.9 % | 1.020 | 0.741 | 0.853 | 2.53 |
| ff_hot_lv | 2.077 | +3.7 % | 1.039 | 1.284 | 0.853 | 2.04 |
| ss_rc_low | 2.104 | +5.1 % | 1.052 | 0.998 | 0.879 | 2.00 |
| ff_rc_high | 2.025 | +1.1 % | 1.013 | 0.956 | 0.820 | 2.76 |
| tt_cold | 2.067 | +3.2 % | 1.033 | 0.818 | 0.838 | 2.36 |
| tt_hot | 2.027 | +1.3 % | 1.014 | 1.132 | 0.863 | 2.27 |
| sf | 1.943 | -3.0 % | 0.971 | 0.991 | 0.816 | 2.30 |
| fs | 2.057 | +2.7 % | 1.029 | 0.991 | 0.883 | 2.27 |

The spread is -3.0 to +5.1 %, against ±10 %. The largest parts are the resistor corner, which the PTAT voltage still follows by 1.4 % (ss_cold against ss_rc_low differ by 4.5 %), and the bowl of the temperature curve, with tt_cold 3.2 % and tt_hot 1.3 % above tt. The supply moves ib_ota by 1.3 % at most. ib_cmfb is half of ib_ota within 0.1 % everywhere, because both come from the same units.

With the held current, the converter's conversions at +120 mV at ss_cold and ff_hot read their ideal codes, the power bench read a wake-up of 5.5 to 5.7 us, 0.126 uA in power-down at ff_hot and 31.5 to 39.3 uA active, and the CMFB margin stayed at 74.5 to 82.8 deg (the same design, `signoff sim` of power, cmfb and conversion, 2026-12-24). The model with the window edges gave INL at n=10 of 2.95 LSB at tt and 2.53 LSB at ff_hot, where the PTAT bias gives 2.94 and 1.81 LSB: at ff_hot the held current is 2.10 uA in place of 2.65 uA, and the transconductor settles more slowly after each window edge (doc/notes/window-edges.md).

## Failure

In the model bench at ss_cold every DC point of the converter needs gmin stepping, and with the held loop dynamic gmin stepping failed at 45 of 134 points and true gmin stepping then settled on false operating points at several of them: the output current against the state jumped by up to 970 nA between neighbouring points (a smooth curve reads under 0.4 nA there), and Iop - Ion at -200 mV in the chop-high state read -1 nA in place of -759 nA (`signoff sim signoff/adc.toml model --corner ss_cold --at vin_mv=-180,180`, 2026-12-24). The model then ran its state out of the sweep at +180 mV and stopped. With the PTAT bias the same sweeps are smooth to 7 nA at ss_cold. The held loop has a second loop through the stack and its trickle source, and a point-by-point DC solution of the whole converter does not find its operating point reliably. Later variants narrowed the cause (doc/notes/bias-held-loop-gmin-stepping.md): the failures follow the cascodes of the PTAT pair, the held reference and the outputs together with the held current returned into the stack. Without those cascodes the whole sweep deck converges at ss_cold in 4 minutes and reads an odd part of 0.210 % there (0.591 % with the PTAT bias, about 1.1 LSB of INL at n=10), but ib_ota then spreads from -7.5 to +11.2 % with the supply, over the ±10 % budget. The next step is a supply rejection that the DC solver can follow, for example longer uncascoded PTAT units (16/8 um gave -3.0 to +8.8 % in operating-point decks of the bias alone, convergence not checked) and self-cascoded output units; it is not built yet.

## Attempts that missed

Figures are the spread of ib_ota from its tt value over the three corners and eight crossings, from operating-point decks of the bias alone.

| Attempt | Spread | Why it missed |
|---|---|---|
| PTAT unit into a regular-Vt diode 4/4 and 150 kohm, the gate of regular-Vt 1/4 output units | -34 to +39 % | The overdrive is PTAT, so the current rose as mobility times T squared; the diode carried the PTAT current, so its Vgs followed the resistor corner |
| The same with low-Vt 1/4 output units and 80 kohm | -11 to +17 % | Flat in temperature, but the resistor corner still reached the gate through the diode (ss_cold -11 %, ss_rc_low +3 %) |
| Held loop, R3 between source and sink, regular-Vt stack (3 fingers 2/1.7) and regular-Vt 2/13 output units | -11 to +12 % | Both Vgs drift alike with process, but the voltage the outputs need over the stack grows slower than PTAT, so the cold end was 7 % low and the hot end 8 % high |
| Low-Vt 2/20 output units over 8 regular-Vt and 3 low-Vt fingers of 2/2 | -7.5 to +10.8 % | Too much low-Vt weight in the stack, so the current ran PTAT |
| An earlier fit of the kept design with 64/1 units in the PTAT pair | -2.0 to +45 % | The wide pair leaked at ff with high resistors and 85 C, where the branch current is smallest |

ngspice has no model bin for nfet_01v8_lvt at L = 32 um ('could not find a valid modelname'), so the output units stay at L = 20. At 1 uA their current moves by 2.2 % from 0.3 to 1 V of drain voltage. Their drains sit at 0.25 V at ss_cold under the vcmo-gated cascodes, the same in the reference and in the outputs, so the two still match there.
