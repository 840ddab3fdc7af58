Comparator kickback through unequal sense impedances
====================================================

A StrongARM wired straight to the sense nodes showed -257 mV of systematic offset at tt.

Cause. sense_rep is fed by 42 ohm and sense_ref by 167 ohm. The latch's kickback charge develops a
different voltage on each, about 1.7 mV for each ohm of imbalance, and the latch resolves on it.

Fix. A cascoded preamplifier with a gain near 8, biased only while cmp_clk is high, isolates the sense
nodes. The latch fires 17 to 26 ns after the clock edge, once the preamplifier has settled, and a
clamp holds the preamplifier outputs at vdd during reset. The imbalance now costs at most 0.05 mV, and
the offset came to 0.52 mV sigma at tt over 100 mismatch seeds by bisection on one strobe per seed.
These block runs of trim_cmp were made while it was designed, and their decks are not kept. In CI the
comparator's offset enters iq_trim through the ``trim`` bench, whose 40 samples at each corner draw the
comparator's mismatch with the replica's.
