# test_short: slow null-input sweeps

## What we saw

With the chop, test_short sweeps the null input twice on the whole converter, once in each chop state. The first run at tt spent more than six minutes in one sweep of 601 points and had not started the conversion, while the same deck run by hand finished both sweeps in 6 s.

## Cause

Two things differ when the script runs under signoff. The decks that a command bench writes get no `set num_threads=1` from signoff's [spice] init, so each ngspice started its own threads on a machine that was already full. And signoff's init sets `ngbehavior=hsa`. In that mode the transconductor's operating point needs dynamic gmin stepping at almost every point of a DC sweep (core_dc shows the same notes), about 0.3 s a point against 10 ms without it.

## Fix

Both decks of test_short now set `num_threads=1` themselves, and each null sweep runs from -100 to +100 mV in 2.5 mV steps (81 points). The crossing is found by linear interpolation, and over 2.5 mV the Gm curve is straight to far better than 0.01 mV. A null input beyond ±100 mV makes the sweep find no crossing, so the bench fails rather than guesses. The two sweeps now take about two minutes at tt. We keep signoff's init as it is, because the decks that signoff runs itself use it too.
