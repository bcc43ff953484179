# Mux: break-before-make gap spread over corners

The gap must stay between 2 and 5 ns at tt, ss_cold and ff_hot, a ratio of 2.5. Three sizings were tried.

1. A 60 kohm res_high_po and a 76 fF MIM capacitor read by a minimum inverter gave 3.0 ns at ff_hot, 4.0 ns at tt and 6.0 ns at ss_cold. The RC product alone moves by a factor of 1.7 between those corners (resistor and capacitor both high at ss_cold, both low at ff_hot), and at 1.62 V and -40 C the inverter needed a further 1.3 ns to follow the slow RC edge. Scaling the RC could at best place both ends exactly on the limits.
2. The reading inverter got an 8 um wide nfet, so it trips near Vtn on the falling RC node, which is early where Vtn is high. With a 30 kohm resistor this gave 2.76, 3.15 and 4.19 ns, a ratio of 1.52.
3. The logic pfets then had to be lengthened to 0.25 um for leakage (see mux-design.md), which slowed the rising edges at ss_cold and raised the ratio to 1.76. Widening the pfets of the reading inverter and of the NOR to 3.36 um and the nfet to 24 um, with a 19 kohm resistor, gave 2.61, 3.03 and 3.80 ns, a ratio of 1.46 centred in the window.

The third sizing is the one in the cell. The remaining margin is about 0.6 ns at ff_hot and 1.2 ns at ss_cold, before layout parasitics and mismatch.

At the crossings (doc/notes/crossings-record.md) the third sizing gave 1.98 ns at ss, 1.62 V, -40 C with low resistors and capacitors, where the slow gates meet the short RC. The resistor went from 20 to 21 um (19 to 20 kohm), which moved that crossing to 2.15 ns and the longest gap, at ff, 1.98 V, 85 C with high passives, from 4.16 to 4.36 ns (`signoff sim benches/crossings.toml mux_dc --corner ss_rc_low` and `--corner ff_rc_high`).
