# Held loop breaks the DC convergence of the model bench at ss_cold

Under signoff's ngbehavior=hsa every DC point of the converter needs gmin stepping. With the PTAT bias, dynamic or true gmin stepping completes at every point of the model bench's sweeps at every corner. With the held loop it still does at tt and ff_hot, but at ss_cold both gmin methods fail at most points and ngspice falls back to source stepping, which fails in turn at some of them. The sweeps then take 10 to 15 minutes in place of about 2, and the points that come out of a failed or a source-stepped solve are wrong: on a first version with two held units, one point of the sweep with the chop high was 0.4 uA off its neighbours, which alone made the model's INL 153 LSB, and on the design as kept the odd part of the transconductor's curve reads 45 % from the sweep with the chop low. The INL at ss_cold could not be measured with it, so the held loop is not in cells/bias.spice (doc/notes/bias-held-current.md).

The checks below were made on copies of the converter with the held loop, and ran the model bench's own sweep deck at ss_cold with signoff's start-up file (the input sweep over ±0.25 V with the chop low, 51 points, unless said otherwise).

| Variant | Points without source stepping | Time |
|---|---|---|
| PTAT bias, before the held loop, chop high | 51 of 51 | 49 s |
| Held loop with a PTAT sink under R3, over ±0.05 V | 0 of 11 | 56 s |
| As kept, the whole deck (both chop states, input and state sweeps) | 49 of 186 | 15 min |
| 16/1 units in the PTAT pair, three held units into the stack | 8 of 51 | 3.5 min |
| The same without the held units | 51 of 51 | 1.0 min |
| 8/1 or 8/2 units in the PTAT pair, three held units | 12 to 16 of 51 | 3.4 min |
| As kept, without the cascodes of the held reference and the outputs | 49 of 51, and 78 of the first 105 points of the whole deck | |
| Two stages without a loop, the second stack biased from a first output unit | 1 of the first 74 points of the whole deck | |
| As kept, with every cascode of the PTAT pair, the held reference and the outputs gated from a separate diode (nfet 1/10 on a PTAT unit) in place of vcmo, the whole deck | 131 of 186 | 7 min |
| As kept, without any of those cascodes, the whole deck | 186 of 186 | 4 min |

With a sink the cause was clear. The gmin that ngspice adds to every node takes part of the source current at vbh, while the sink still draws the whole PTAT current from ha, so the stack starves and the held loop collapses while gmin falls. Without the sink the stack can no longer starve, and the failures follow the cascodes instead: with the held units and the cascodes of the PTAT pair, the held reference and the outputs, most points fail; without the held units every point of the input sweep converges, without the cascodes of the held reference and the outputs nearly every one, and with all the cascodes removed the whole deck converges in 4 minutes. A cascode gate of its own in place of vcmo helps only in part. We have not found why the cascodes and the returned held current together defeat gmin stepping.

Without those cascodes the held current loses its supply rejection: the PTAT current moves by 4.3 % over 1.62 to 1.98 V, the PTAT voltage across R3 with it, and ib_ota spreads from -7.5 % (ss_cold) to +11.2 % (ff_hot) over the corners and crossings, over the ±10 % budget. That deck's sweeps at ss_cold are clean, and their odd part of the Gm curve reads 0.210 % against 0.591 % with the PTAT bias, about 1.1 LSB of INL at n=10 by the 512-times rule, so the held current does what it is for once the solver can follow it. The next step is a supply rejection that the DC solver can follow. Longer devices in the uncascoded PTAT pair help: with 16/8 units the operating-point decks give -3.0 to +8.8 %, whose convergence is not checked yet, and what is left is mostly the drain voltage of the uncascoded output units, which moves with the supply through the receiving diodes. Self-cascoded output units, refitted over the corners, and then the model bench at the three corners would come next.

The bias in cells/bias.spice now avoids the loop. A first stage sets one unit from its own stack at the PTAT current, and three copies of it feed the second stack, so no current returns into the stack that made it. With self-cascodes in place of the vcmo cascodes, dynamic gmin stepping completes at all 186 points at tt and ss_cold (doc/notes/bias-held-current.md).
