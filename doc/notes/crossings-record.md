Written by tools/crossings_record.py from the runs of `make crossings`.

# Blocks at the crossings

The three corners of the specification pair slow transistors with cold, low supply and high resistors and capacitors, and fast ones with hot, high supply and low passives. Here each block's own testbench runs at the crossings that those corners leave out. The configuration is benches/crossings.toml, with the core extracted from its layout as in signoff/adc.toml. A value outside the block budget is marked as a miss, and a run that failed or left a figure out counts as a miss too. Figures without a budget are shown for reference. The three corners of the specification are in doc/datasheet.md.

| Crossing | Conditions |
|---|---|
| ss_cold_hv | ss, 1.98 V, -40 C, res high, cap high |
| ff_hot_lv | ff, 1.62 V, 85 C, res low, cap low |
| ss_rc_low | ss, 1.62 V, -40 C, res low, cap low |
| ff_rc_high | ff, 1.98 V, 85 C, res high, cap high |
| tt_cold | tt, 1.8 V, -40 C |
| tt_hot | tt, 1.8 V, 85 C |
| sf | sf, 1.8 V, 27 C |
| fs | fs, 1.8 V, 27 C |

## Misses

| Block | Figure | Crossing | Value |
|---|---|---|---|
| Core | Integrator step K | ff_rc_high | 0.543 against 0.6 to 1.0 |
| Core | Integrator step K | tt_hot | 0.596 against 0.6 to 1.0 |
| Core | Rout·C, lowest over the swing (us) | ff_hot_lv | 48 against at least 1000 |
| Core | Rout·C, lowest over the swing (us) | ss_rc_low | 757 against at least 1000 |

## Core (core_dc)

| Figure | Budget | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high | tt_cold | tt_hot | sf | fs | Worst |
|---|---|---|---|---|---|---|---|---|---|---|
| Integrator step K | 0.6 to 1.0 | 0.681 | 0.665 | 0.835 | **0.543** miss | 0.764 | **0.596** miss | 0.684 | 0.623 | 0.543 |
| Gm (uS) |  | 3.80 | 3.09 | 3.79 | 3.10 | 3.86 | 3.07 | 3.46 | 3.20 |  |
| Gm linearity, whole curve (%) |  | 0.20 | 0.12 | 0.20 | 0.12 | 0.20 | 0.17 | 0.12 | 0.17 |  |
| Gm linearity, odd part (%) | at most 0.39 | 0.20 | 0.12 | 0.20 | 0.12 | 0.20 | 0.17 | 0.12 | 0.17 | 0.20 |
| Rout·C, lowest over the swing (us) | at least 1000 | 5279 | **48** miss | **757** miss | 3736 | 2925 | 1717 | 3159 | 1608 | 48 |
| Output common mode (V) | 0.8 to 0.9 | 0.861 | 0.869 | 0.855 | 0.875 | 0.865 | 0.865 | 0.859 | 0.870 | 0.875 |
| Core current (uA) |  | 22.3 | 22.6 | 22.1 | 22.8 | 22.3 | 22.6 | 22.6 | 22.4 |  |

## CMFB (cmfb)

| Figure | Budget | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high | tt_cold | tt_hot | sf | fs | Worst |
|---|---|---|---|---|---|---|---|---|---|---|
| Phase margin (deg) | at least 50 | 83.0 | 74.5 | 79.2 | 79.6 | 80.7 | 78.1 | 80.3 | 77.1 | 74.5 |

## Mux (mux_dc)

| Figure | Budget | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high | tt_cold | tt_hot | sf | fs | Worst |
|---|---|---|---|---|---|---|---|---|---|---|
| Ron, 0.3 to 0.5 V (kohm) | under 5 | 1.09 | 2.05 | 2.72 | 1.14 | 1.22 | 1.72 | 1.32 | 1.73 | 2.72 |
| Reset switch Ron, 0.75 to 0.95 V (kohm) | under 100 | 4.1 | 10.7 | 36.8 | 4.4 | 6.6 | 7.2 | 7.0 | 6.9 | 36.8 |
| Reset switch leakage (pA) | under 10 | 0.73 | 1.37 | 0.53 | 1.01 | 0.55 | 1.19 | 0.55 | 0.55 | 1.37 |
| Shortest break-before-make gap (ns) | at least 2 | 3.66 | 2.65 | 2.15 | 4.36 | 3.15 | 3.33 | 3.19 | 3.13 | 2.15 |
| Longest break-before-make gap (ns) | at most 5 | 3.66 | 2.65 | 2.15 | 4.36 | 3.15 | 3.33 | 3.20 | 3.13 | 4.36 |
| Routing | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

## Comparator (comparator_tran)

| Figure | Budget | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high | tt_cold | tt_hot | sf | fs | Worst |
|---|---|---|---|---|---|---|---|---|---|---|
| Decision for 1 mV (ns) | at most 100 | 0.97 | 1.12 | 1.69 | 0.74 | 1.01 | 1.07 | 0.98 | 1.13 | 1.69 |
| Decisions of both signs held | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| Kickback (mV) |  | 0.399 | 0.407 | 0.318 | 0.485 | 0.399 | 0.409 | 0.430 | 0.379 |  |
| Current (uA) |  | 4.09 | 4.19 | 3.98 | 4.28 | 4.06 | 4.19 | 4.13 | 4.14 |  |

## Bias (bias_startup)

| Figure | Budget | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high | tt_cold | tt_hot | sf | fs | Worst |
|---|---|---|---|---|---|---|---|---|---|---|
| Settling from a supply ramp or power-down release (us) | at most 10 | 0.41 | 0.44 | 0.50 | 0.41 | 0.42 | 0.43 | 0.43 | 0.42 | 0.50 |
