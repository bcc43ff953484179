# Back-to-back conversions with enable held high

A conversion that starts from the residue of the one before would be 2 to 3 LSB off at n=6, so the controller holds the integrator in reset whenever it is idle and for one whole period before every conversion. `make back-to-back` checks this on the whole converter at tt: enable stays high, a start during wake-up converts +220 mV (over range), and a second start right after done converts 0 mV.

| Run | Conversions | First code (+220 mV) | Second code (0 mV) | Ideal second code |
|---|---|---|---|---|
| `signoff sim signoff/adc.toml back_to_back --corner tt`, schematic | 2 | 63 (saturated) | 32 | 32 (0 mV lies on the boundary between 31 and 32) |

The second conversion starts from a cleared integrator and gives the code of a conversion from power-down. Only tt was run.
