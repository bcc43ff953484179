# Held current for the transconductor

The transconductor's and the CMFB's currents (ib_ota, 2 uA, and ib_cmfb, 1 uA) are held near their tt values over process, supply, temperature and the resistor corner. The comparator stays on the PTAT current of the beta multiplier (ib_comp), and vcmo is made as in doc/notes/bias-design.md. The budget is ib_ota within ±10 % of its tt value at tt, ss_cold, ff_hot and the eight crossings of benches/crossings.toml, with ib_cmfb half of ib_ota.

## Design

A current set by a voltage across a res_high_po resistor follows the resistor corner, which moves by +14 % and -15 %. We therefore set the current with the square law of low-Vt output units (W/L 2/20, about 0.3 V of overdrive at 1 uA) and use the resistors only in ratio. The gate voltage vbh of the outputs is a diode stack plus a PTAT drop:

vbh = Vgs_stack + I_ptat x R3, with I_ptat x R3 = (R3/R1) n VT ln 8

The stack holds 17 regular-Vt fingers of 2/2.4 and 6 low-Vt fingers of 0.51/2.4 in weak inversion. With regular-Vt fingers alone the voltage the outputs need over the stack grows slower than PTAT, and with more low-Vt weight it grows faster, so the mix was fitted over the three corners and the eight crossings together with R3.

The stack must not carry the PTAT current, because that current follows the resistor corner and the stack voltage would follow it too. The bias therefore has two stages and no loop between them:

| Stage | Stack | Stack current | Gate | Output |
|---|---|---|---|---|
| First | a1 (xga, xgl) | PTAT current of R4 | vb1 | one unit (xg), mirrored three times by low-Vt pmos into ha |
| Second | ha (xha, xhl) | the three returned units, R3's PTAT current taken back out by xhsink | vbh | xo1, xo2 (ib_ota) and xo3 (ib_cmfb) |

The first stage's unit follows the resistor corner by several percent, and the second stack sees that only through the log of its current. Both stages use the same stack, resistor (214 um, 3.2 times R1) and unit, so one fit serves both. ib_cmfb comes from the same vbh as ib_ota and is half of it within 0.1 %.

Supply rejection comes from self-cascodes, which need no bias of their own. Every pmos unit on vbp is a 4/4 device under a low-Vt 4/1 on the same gate, and the 1:8 pair (unit 32/2, deep in weak inversion) sits under low-Vt 32/1 devices on vbn. This took the PTAT current's change over ±0.18 V of supply from 2 to 5 % (with 16/8 units and no cascodes) to 0.2 to 0.7 %. The held units are 2/20 under a low-Vt 4/0.5 on vbh, and ib_ota then moves by 1.0 to 2.6 % over ±0.18 V. The PTAT pair went from 4/2 to 32/2 units, which puts it deeper in weak inversion and lowered the branch current, so R1 went from 75 to 67 um to keep 1 uA a branch and vcmo at 0.85 V. The start-up sense device xsu_sense is a copy of the new M1 unit. As a 4/2 device it sank too little against the pull-up at 2.16 V, so kick stayed high and the PTAT current ran away at the high-supply corners.

## Power-down and start-up

With pd high, vbp and vhp are tied to vdd, and vbn, vbo, vcmo, kick, vb1, a1, vbh and ha to vss. Every gate is then at a rail, and the self-cascode midpoints are no gates. From the zero state the start-up raises the PTAT branch, the first stage follows from the current of R4 and the second from the returned current, and the whole bias settles within 2.3 us at every corner and crossing.

## Results

From `signoff sim signoff/adc.toml bias_startup --corner tt,ss_cold,ff_hot -j 3` and `signoff sim benches/crossings.toml bias_startup -j 3 --out build/crossings_bias`. The deviation is from ib_ota at tt.

| Corner | ib_ota (uA) | Deviation | ib_cmfb (uA) | ib_comp (uA) | vcmo (V) | settle_us |
|---|---|---|---|---|---|---|
| tt | 2.025 | 0 | 1.013 | 1.010 | 0.853 | 1.72 |
| ss_cold | 2.013 | -0.6 % | 1.006 | 0.747 | 0.855 | 2.26 |
| ff_hot | 2.120 | +4.7 % | 1.060 | 1.317 | 0.859 | 1.49 |
| ss_cold_hv | 2.045 | +1.0 % | 1.023 | 0.749 | 0.855 | 1.74 |
| ff_hot_lv | 2.097 | +3.6 % | 1.049 | 1.314 | 0.859 | 1.73 |
| ss_rc_low | 2.126 | +5.0 % | 1.063 | 1.011 | 0.881 | 1.94 |
| ff_rc_high | 2.020 | -0.2 % | 1.010 | 0.976 | 0.825 | 1.84 |
| tt_cold | 2.091 | +3.3 % | 1.046 | 0.827 | 0.840 | 1.75 |
| tt_hot | 2.028 | +0.2 % | 1.014 | 1.157 | 0.869 | 1.74 |
| sf | 1.977 | -2.3 % | 0.989 | 1.010 | 0.820 | 1.75 |
| fs | 2.065 | +2.0 % | 1.033 | 1.010 | 0.887 | 1.72 |

The spread is -2.3 to +5.0 %, against ±10 %. The largest part is still the resistor corner (ss_rc_low against ss_cold, ff_hot against ff_rc_high, 5 to 6 %), through the first stage and the PTAT pair's small departure from n VT ln 8.

Note that the bench's receiving diodes are low-Vt, while the core's are regular-Vt 8/8 devices. At ss_cold the ib_ota node then sits at about 0.34 V in the converter, against 0.79 V in the bench, so the self-cascoded outputs work closer to their edge there.

## DC convergence in the model bench

Under ngbehavior=hsa every DC point of the converter needs gmin stepping. With this bias, dynamic gmin stepping completed at every one of the 186 points of the sweep deck at tt and ss_cold, and true gmin stepping finished the rest at ff_hot, with no source stepping anywhere. The output current against the state (state_low.txt and state_high.txt, column 2) is smooth: its largest second difference between neighbouring points is 7.9, 6.0 and 4.4 nA at tt, ss_cold and ff_hot, against 6.8 nA with the PTAT bias at ss_cold. From `signoff sim signoff/adc.toml model_blocks --corner C`:

| Corner | inl_lsb | inl_dc_lsb | Run time | Slowest sweep |
|---|---|---|---|---|
| tt | 3.06 | 0.69 | 1 min 44 s | 24 s |
| ss_cold | 4.30 | 1.00 | 2 min 10 s | 44 s |
| ff_hot | 2.45 | 0.63 | 2 min 24 s | 43 s |
| ss_cold, PTAT bias | 7.97 | 2.99 | 2 min 56 s | 56 s |
| tt, PTAT bias | 2.94 | 0.69 | 1 min 52 s | |

The held current roughly halves the INL at ss_cold, where the PTAT bias gives the transconductor only 1.45 uA, but 4.30 LSB still misses the 3 LSB row there. At tt the INL rose from 2.94 to 3.06 LSB although ib_ota is 2.025 uA in place of 2.00 uA, so the row is now missed by 0.06 LSB at tt too. We have not traced that step yet. The likely suspects are the lower drain headroom of the self-cascoded outputs in the core and the window edges coupling into vbh, which has no decoupling of its own.

With this bias the whole converter still meets its other rows. The power bench read a wake-up of 5.8 to 6.2 us, 0.144 uA in power-down at ff_hot and 36.7 uA active at tt (32.9 to 42.3 uA over the three corners). The CMFB margin was 74.5 to 82.8 deg, and the conversions at +120 mV at ss_cold and ff_hot read their ideal code 51. The commands were `signoff sim signoff/adc.toml power --corner tt,ss_cold,ff_hot -j 3`, `signoff sim signoff/adc.toml cmfb --corner tt,ss_cold,ff_hot` and `signoff sim signoff/adc.toml conversion --corner ss_cold,ff_hot --at vin_mv=120 -j 2`. The planted fault tests/faults/bias_no_startup.patch still applies and makes bias_startup read 41 us.

The held loop of the earlier design failed here for a structural reason. Its stack carried the returned held current, a positive loop whose gain is near 0.2 at the operating point but approaches 1 when the held units fall into weak inversion, which happens along the path of gmin stepping. The two stages have no such loop.

## Attempts that missed

Figures are the spread of ib_ota from its tt value over the three corners and eight crossings, from operating-point decks of the bias alone unless said otherwise.

| Attempt | Spread | Why it missed |
|---|---|---|
| PTAT unit into a regular-Vt diode 4/4 and 150 kohm, the gate of regular-Vt 1/4 output units | -34 to +39 % | The overdrive is PTAT, so the current rose as mobility times T squared, and the diode carried the PTAT current, so its Vgs followed the resistor corner |
| The same with low-Vt 1/4 output units and 80 kohm | -11 to +17 % | The resistor corner still reached the gate through the diode |
| Held loop, the held current returned into the stack, cascodes on vcmo | -3.0 to +5.1 % in transient | The model bench's sweeps at ss_cold failed gmin stepping and settled on false points (jumps of up to 970 nA), see doc/notes/bias-held-loop-gmin-stepping.md |
| The same without the vcmo cascodes | -7.5 to +11.2 % | Converged, but the PTAT current moved by 4.3 % with the supply |
| Held loop, uncascoded 16/8 PTAT pair | -2.8 to +8.7 % | PTAT current still 2 to 5 % over ±0.18 V of supply, and the held reference's 4/4 pmos diode left its drain 0.34 V at ss_cold |
| Held loop with self-cascoded 32/2 pair, mirrors and outputs, three or four returned units, refitted | -1.7 to +4.8 % | In the quick sweep deck (both state sweeps at ss_cold) 19 to 20 of 82 points failed true gmin stepping and source stepping then settled on false points, up to 1.2 uA off. A neighbouring fit (nine low-Vt fingers) converged, so the loop was fragile rather than wrong |
| The same loop with plain low-Vt 2/20 outputs | | 32 of 82 points failed true gmin stepping, 18 also failed source stepping |
| Two stages without a sink under R3 | about -2 to +6 % | Converged at 81 of 82 points by dynamic gmin stepping, but the PTAT current in the second stack left 7 to 8 % between ss_cold and ss_rc_low |
