# Comparator: power-down current from minimum-length pfets

The first cut drew about 150 nA at ff_hot with pd high and strobe low, against a budget of 1 uA for all analog blocks together. The bias, preamp and latch were off as intended. The current came from the static logic (control inverters, clock gate, output latch, output inverter), in which every gate has one pfet off with the full supply across it. A pfet_01v8 of minimum length leaks 57 nA per um of width at ff_hot, while at 0.25 um it leaks about 5 pA and an nfet_01v8 of minimum length about 50 pA.

All static logic pfets, and the pfet that ties ib to vdd, are now 0.25 um long. The power-down current at ff_hot, averaged over 1 us of a transient, dropped to 2.5 nA with strobe low. If strobe keeps running at 1 MHz it is 12 nA, which is the switching charge of the strobe inverter. The latch pfets stay at minimum length, because in power-down the latch nodes all sit at vdd. The mux drivers have the same change.
