# Comparator: wrong decisions from a coarse time step

With a 0.1 ns maximum step the first run at ff_hot gave both decisions inverted, and a check with 20 mV of input then failed at tt as well, so the comparator seemed to be wired with the wrong sign. The waveforms showed the preamp with the right sign (pre_b above pre_a by 84 mV) and the latch settling to either side depending on the step. The latch resolves within about 100 ps of the clock edge, and with both sides starting from the same precharged state the step control did not shorten the step enough to follow the small early difference.

With a maximum step of 50 ps or 20 ps the same circuit decided correctly at every corner, including 0.2 mV of input at tt. The testbench now runs with a 20 ps maximum step, and any deck that simulates the comparator in a conversion needs a similar limit around the strobe edges.

The conversion bench keeps a 10 ns maximum step, because a 20 ps step over 76 us would not fit the two minutes that a conversion may take. It checks instead that every decision whose input exceeds 2 mV follows the sign of the integrator state at the strobe (wrong_decisions). In the whole `signoff run` the 21 conversions at tt, ss_cold and ff_hot checked 1,252 such decisions and found none wrong.
