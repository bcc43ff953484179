Written by tools/crossings_record.py from the runs of `make crossings IB_OTA_UA=2.025`.

# Blocks at the crossings

The three corners of the specification pair slow transistors with cold, low supply and high resistors and capacitors, and fast ones with hot, high supply and low passives. Here each block's own testbench runs at the crossings that those corners leave out. The configuration is benches/crossings.toml, with the core extracted from its layout as in signoff/adc.toml. A value outside the block budget is marked as a miss, and a run that failed or left a figure out counts as a miss too. Figures without a budget are shown for reference. The model bench runs once at each crossing without an input, and its INL at n = 10 is held to the stretch row of the specification (1.5 LSB, where the row that gates is 3 LSB). Its INL from the DC curves alone is shown beside it for comparison. The transconductor current ib_ota must stay within 10 % of its typical value, taken here as 2.02 uA (from --typical-ib-ua). The three corners of the specification are in doc/datasheet.md.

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
| Core | Integrator step K | ff_rc_high | 0.545 against 0.6 to 1.0 |
| Core | Rout·C, lowest over the swing (us) | ff_hot_lv | 48 against at least 1000 |
| Core | Rout·C, lowest over the swing (us) | ss_rc_low | 754 against at least 1000 |
| Model | INL at n = 10, with the window edges (LSB) | ff_hot_lv | 1.55 against at most 1.5 |
| Model | Integrator step K | ff_rc_high | 0.537 against 0.6 to 1.0 |
| Model | Integrator step K | tt_hot | 0.592 against 0.6 to 1.0 |

## Core (core_dc)

| Figure | Budget | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high | tt_cold | tt_hot | sf | fs | Worst |
|---|---|---|---|---|---|---|---|---|---|---|
| Integrator step K | 0.6 to 1.0 | 0.680 | 0.666 | 0.834 | **0.545** miss | 0.761 | 0.600 | 0.688 | 0.625 | 0.545 |
| Gm (uS) |  | 3.78 | 3.10 | 3.77 | 3.11 | 3.84 | 3.09 | 3.48 | 3.21 |  |
| Gm linearity, whole curve (%) |  | 0.21 | 0.05 | 0.21 | 0.05 | 0.13 | 0.05 | 0.11 | 0.06 |  |
| Gm linearity, odd part (%) | at most 0.29 | 0.21 | 0.05 | 0.21 | 0.05 | 0.13 | 0.05 | 0.11 | 0.06 | 0.21 |
| Rout·C, lowest over the swing (us) | at least 1000 | 5164 | **48** miss | **754** miss | 3665 | 2885 | 1702 | 3117 | 1594 | 48 |
| Output common mode (V) | 0.8 to 0.9 | 0.861 | 0.869 | 0.855 | 0.875 | 0.865 | 0.865 | 0.859 | 0.870 | 0.875 |
| Core current (uA) |  | 22.3 | 22.6 | 22.1 | 22.8 | 22.3 | 22.6 | 22.6 | 22.4 |  |

## CMFB (cmfb)

| Figure | Budget | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high | tt_cold | tt_hot | sf | fs | Worst |
|---|---|---|---|---|---|---|---|---|---|---|
| Phase margin (deg) | at least 50 | 83.0 | 74.5 | 79.1 | 79.6 | 80.7 | 78.1 | 80.3 | 77.1 | 74.5 |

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
| Settling from a supply ramp or power-down release (us) | at most 10 | 1.74 | 1.73 | 1.94 | 1.84 | 1.75 | 1.74 | 1.75 | 1.72 | 1.94 |
| Transconductor current ib_ota (uA) | 2.02 ± 10 % | 2.04 | 2.10 | 2.13 | 2.02 | 2.09 | 2.03 | 1.98 | 2.07 | 2.13 |

## Model (model_blocks)

| Figure | Budget | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high | tt_cold | tt_hot | sf | fs | Worst |
|---|---|---|---|---|---|---|---|---|---|---|
| INL at n = 10, with the window edges (LSB) | at most 1.5 | 0.85 | **1.55** miss | 1.18 | 1.27 | 1.41 | 1.10 | 1.18 | 0.99 | 1.55 |
| INL at n = 10, DC curves alone (LSB) |  | 1.12 | 0.25 | 1.18 | 0.26 | 0.56 | 0.28 | 0.55 | 0.31 |  |
| Integrator step K | 0.6 to 1.0 | 0.675 | 0.667 | 0.841 | **0.537** miss | 0.762 | **0.592** miss | 0.670 | 0.622 | 0.537 |
| Largest state at n = 10 (mV) | at most 500 | 319 | 326 | 400 | 262 | 362 | 288 | 321 | 301 | 400 |
