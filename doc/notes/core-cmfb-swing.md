# Core: common mode lost near full swing

With two plain NMOS pairs comparing intp and intn with vcmo, the output common mode drifted by up to 90 mV when the differential output approached ±500 mV (±250 mV a side). Rout·C at the ends of the swing then fell to 80 us, because the high side climbed out of the PMOS cascode's saturation.

A pair in moderate inversion saturates at about 100 mV of input. Beyond that, the sum of the two pairs no longer depends on the common mode, so the loop loses its gain exactly where the state sits for long runs.

Each pair now has split tails and a 1.4 Mohm res_high_po between its sources, which keeps it linear to about 0.7 V. The common mode now moves by less than 30 mV over the full swing, and Rout·C holds above 1.5 ms across it at all three corners.
