# Unknown decision in the co-simulated controller

The first conversions through d_cosim, on ideal stand-in cells, gave codes from 3 to 41 LSB off, and in one run the code was unknown at the end.

The logic bridge that reads comp had two thresholds (0.4 and 0.6 of the supply). A comparator output that sat between them at a clock edge reached Icarus as an unknown, and the up count stayed unknown from then on. The reset was also missed in some runs, because rst_n started low and Icarus saw no falling edge.

We gave the input bridges a single threshold at half the supply, as a flip-flop resolves any level to 0 or 1, and the benches now start rst_n high and pull it low after 20 ns. All seven inputs then converted within 1 LSB on the ideal cells.
