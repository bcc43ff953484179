# Core: output common mode off because of width-ratioed mirrors

The first schematic set the fold sinks and the output sources by device width (an NMOS diode of 1 um width mirrored into 4 um sinks, a 4 um PMOS diode into 8 um sources). The output common mode settled at 0.78 V at tt and 0.68 V at ss_cold, against 0.85 V.

The sinks carried 4.85 uA instead of 4 uA. Narrow-width effects and the different drain voltages put the ratios 10 to 20 % off. The common-mode loop has to absorb the whole error with its sensing pairs, and the degenerated pairs need tens of millivolts of error to steer that much current.

Every mirror now uses identical 1 uA units repeated as separate instances. They were PMOS 4/4 um, PMOS 12/6 um for the output sources and NMOS 4/8 um at first, and grew for matching later (see core-offset.md). The common mode sits at 0.85 to 0.87 V over the three corners.
