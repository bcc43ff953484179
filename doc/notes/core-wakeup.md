# Core: wake-up after power-down

The power testbench measures the wake-up from the falling edge of pd until the supply current stays within 2 % of idle and the output common mode within 5 mV. The plan gives 3 us for the bias and 6 us for the common mode. After the offset work (see core-offset.md) the converter needed 8.7 us at tt, 9.1 us at ss_cold and 7.7 us at ff_hot.

## Cause

We ran the converter's wake-up in a private deck with the internal nodes saved (it reproduces the testbench figures to 0.01 us). At tt the ib_ota pin is within 10 mV of its final value about 2 us after pd falls. The slow node is vbn, the gate of the fold sinks. Fifteen NMOS units of 8/16 um hang on it, about 10 pF, and one 1 uA PMOS unit charges it from vss, so it needs about 6 us to reach 0.65 V. The gates vbt (three 24/12 um low-Vt devices) and vbpc come from legs mirrored off vbn, so they start only once vbn is up and then take another 1 to 2 us from vdd. Last, the outputs leave power-down at vss and the common mode slews up with one unit current a side. Only the controlled half of the output sources answers the loop, and the CMFB can at most double its current.

| Node, settled within 10 mV (tt) | Before (us) |
|---|---|
| ib_ota | 2.2 |
| vbn | 6.7 |
| vbt | 6.8 |
| vbpc | 8.2 |
| cmc | 8.3 |

## Fix

Each of vbn, vbt and vbpc now has a wake-up boost in the transconductor. A copy of the node's own diode is compared with a reference of about 0.1 uA, and while the reference wins, a follower drives the node from the rail. The follower is reverse biased once the node is a few tens of mV from its operating point, so the boost ends by itself and leaves no load on the node. The followers on vbt and vbpc are low-Vt, because a regular-Vt device with its body at vdd hardly conducts near 0.85 V at ss_cold. Their drains return to vss through one switch that is open in power-down, since the low-Vt devices alone doubled the power-down leakage at ff_hot.

The CMFB gets a slew assist. While the dummy load xmla carries less than about 0.2 uA, that is while the common mode is well below vcmo, a comparator pulls cmc down by a few uA and the controlled sources run at several times their nominal current. A bleed of 0.1 uA keeps xmla conducting. Without it, node a had to discharge from vdd before the comparator could see the common mode arrive, and the outputs overshot by 0.3 V.

In power-down every new comparator node is clamped to a rail and every follower is off.

## Attempts

Figures are bias settling / common-mode settling in us.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | Offset design | 8.05 / 8.69 | 8.98 / 9.10 | 7.28 / 7.67 |
| 1 | Boosts on vbn, vbt, vbpc, regular-Vt followers | 1.89 / 3.59 | 5.38 / 6.69 | 2.34 / 3.81 |
| 2 | Attempt 1 and the CMFB slew assist | 2.78 / 3.23 | 3.79 / 4.20 | 2.61 / 3.79 |
| 3 | Low-Vt followers with a power-down switch, smaller vbt sense, bleed on node a, weaker assist pull-down | 2.64 / 3.13 | 2.91 / 5.63 | 2.69 / 3.90 |

Attempt 3 is kept, because it is the only one that meets both budgets at every corner. In attempt 1 the common mode still slewed for 3 us at ss_cold. In attempt 2 the outputs overshot once the assist let go, and at ss_cold vbt was released 120 mV above its operating point by a sense device that was too strong.

Two variants were tried and not kept. On attempt 2, smaller references in the comparators (0.05 uA) released vbn about 90 mV early, and its last approach was then slow (tt 4.2 / 5.4 us). On attempt 3, doubling the vbn diode to two units halves its time constant (ss_cold 3.0 / 5.2 us), but costs 1 uA.

## Result

Figures of the kept design, from the testbenches.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Wake-up (us) | 3.13 | 5.63 | 3.90 |
| Bias settling (us) | 2.64 | 2.91 | 2.69 |
| Common-mode settling (us) | 3.13 | 5.63 | 3.90 |
| Power-down current, converter (uA) | 0.004 | 0.002 | 0.122 |
| Idle current, converter (uA) | 30.55 | 21.75 | 41.03 |
| Core current (uA) | 22.5 | 22.1 | 22.8 |
| Gm (uS) | 3.29 | 3.88 | 2.91 |
| Gm linearity (%) | 0.24 | 0.58 | 0.36 |
| K | 0.74 | 0.78 | 0.73 |
| Rout·C at balance / lowest over the swing (ms) | 4.7 / 2.7 | 4.8 / 1.5 | 3.6 / 2.9 |
| Output common mode (V) | 0.864 | 0.856 | 0.871 |
| CMFB phase margin (deg) | 77.7 | 82.1 | 72.8 |

Gm, its linearity, K, Rout·C, the output common mode and the phase margin are unchanged at every corner. The boosts and the assist cost 0.6 to 0.9 uA of core current. The power-down current at ff_hot rose from 0.118 to 0.122 uA.

Over eight seeds at tt, Vnull is unchanged (sigma 8.45 mV, -9.3 to +16.0 mV). The output common mode now spreads from 0.839 to 0.890 V and the lowest Rout·C over the swing is 1.14 ms, where they were 0.841 to 0.886 V and 1.29 ms. This is only a new draw for the CMFB devices, because the new transconductor devices come before them in the flattened netlist. The old design with twelve idle dummy devices added at the same place gives 0.838 to 0.890 V and 1.15 ms. Removing the slew assist alone changes neither figure. The shorted-input test stays at 0 LSB for all three seeds, and a conversion at +180 mV gives code 60 as wanted.

## Still open

The common mode at ss_cold settles in 5.6 us against 6 us, and the extracted core will be slower. What remains there is the time constant of vbn (about 10 pF over the gm of a 1 uA diode, near 1 us when cold). The boost releases vbn 2 to 3 mV above its operating point, which holds the sinks roughly 10 % high when cold, and the common mode follows vbn as it decays. A faster vbn needs more diode current or less gate area on the sinks, which the offset budget does not allow yet. The headroom of the ib_ota sink at ss_cold (see bias-ota-pin-headroom.md) is not changed.
