# Core: wiring of the drawn core

The extracted core carries far more wiring than the schematic's estimates: about 200 fF on each of intp and intn (30 fF estimated), 43 fF of it between the two, 120 fF on each transconductor gate (10 fF), 70 fF on each transconductor output (10 fF) and 75 fF on cmc (10 fF). The column that takes intp, intn and vss down to the capacitor array, and the tracks that run the length of the rows, account for most of it.

The extra capacitance on intp and intn is about 10 % of the integrating capacitor, so the integrator step K fell from 0.74 on the schematic to 0.66 extracted at tt, 0.68 at ss_cold and 0.67 at ff_hot, inside the 0.6 to 1.0 of the budget. At three crossings (tt and 85 C, fs, and ff with high passives) it falls to 0.51 to 0.59. K only scales the state, because the code does not depend on it, so the low values cost swing margin that the design has, against the comparator offset. The phase margin of the common-mode loop rose slightly (78.9, 82.8 and 74.5 degrees), because the larger load on intp and intn lowers its unity-gain frequency.

A shorter intp and intn column beside the capacitor array would give part of it back, and Gm can rise by the same 10 % within the current budget. Both go with the next revision of the core.
