# cmfb bench: injection capacitor

The cmfb bench opens the loop at cmc with a 1e9 H inductor that closes it at DC and a capacitor from the AC source into the OTA side. With a capacitor of 1 F, as in the first deck, the AC solution of the resized transconductor came out as noise under signoff's simulator settings (a phase margin of 0 degrees at ss_cold and 360 at ff_hot), while the circuit had not changed in any way that bears on the loop. The matrix then holds entries some twenty decades apart. Any value from 1 nF to 10 uF gives the same margins (82.1, 73.0 and 77.8 degrees on the schematic), so the bench now uses 1 uF, whose impedance at the lowest frequency of the sweep (16 kohm at 10 Hz) is still far below that of the gate node it drives.
