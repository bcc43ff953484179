# Core: output swing at fast and hot with the low supply

## What we saw

`make crossings` runs core_dc at ff, 1.62 V, 85 C with low passives (ff_hot_lv). There the lowest Rout·C over the ±250 mV swing per side is 48 us, against at least 1 ms, while it is 1.9 ms at balance. The three corners of the specification do not show it: ff_hot has 1.98 V, and ss_cold has the low supply with slow, high-Vt devices.

Sweeping the differential output at ff_hot_lv shows where it goes. Rout·C falls smoothly from 1.9 ms at balance to 1.1 ms at ±100 mV per side, 0.53 ms at ±150 mV and 48 us at ±250 mV, and the nodes inside the transconductor hardly move: the sources of the PMOS cascodes (t1, t2) sit at 1.286 V and the fold nodes at 0.36 V. At the top of the swing the output reaches 1.144 V, so the PMOS cascode keeps only 0.14 V between source and drain and leaves saturation. The output sources above it take 0.33 V of the 0.48 V that the stack has at 1.62 V.

## Attempt

| Attempt | Change | Rout·C at balance (us) | Lowest Rout·C over ±250 mV (us) |
|---|---|---|---|
| 0 | vbpc diode (xmpbc) and its boost copy (xsu_ps) w=0.42 l=4 | 1905 | 48 |
| 1a | both at l=3, so the output sources keep less Vsd | 1334 | 76 |
| 1b | both at l=2 | 383 | 247 |

Moving the split between the output sources and their cascodes only trades one device's saturation for the other's. At 1.62 V the PMOS stack cannot hold an output 0.27 V above a common mode of 0.87 V at the fast corner. Attempt 1 was not kept.

## Still open

A real fix needs more room above the output: a lower output common mode (vcmo nearer 0.8 V, which then costs the NMOS side at ss_cold), a smaller swing (K nearer 0.6, so the state stays within about ±150 mV per side), or an output stage without the PMOS cascode in that path. It goes with the next revision of the core, and the case stays on the open list. At n = 6 the state peaks near ±150 mV per side, where Rout·C at ff_hot_lv is about 0.5 ms. That is enough for the conversion row, but it would cost about 1 LSB of INL at n = 10 at this crossing.
