# Core: CMFB phase margin at ff_hot

With all four output source units (12/6 um) driven from cmc, the common-mode loop had 59 degrees of phase margin at tt and 49.7 degrees at ff_hot. The limit is 50 degrees.

The second pole sits on cmc: the gates of five large PMOS units hang on a diode that carries 1 uA. Shortening the units to 8/4 um gave 75 degrees but cost a third of the output resistance.

Each output now has one fixed unit biased from its own diode (vbt) and one unit on cmc. This halves both the loop gain and the capacitance on cmc. The margin is now 78 degrees at tt, 82 at ss_cold and 73 at ff_hot, with the unity-gain frequency between 0.28 and 0.36 MHz.
