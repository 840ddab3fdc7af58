Compression and efficiency at the fast hot corner
=================================================

With the adaptive shaper of the second attempt (commit 83efdf3), the driver compressed at 9.87 dBm at
ff_2v7_105c and 2.3 V, against at least 12 dBm, and its PAE at P1dB was 14.0% at 2.7 V, against at
least 20% (``onetone`` bench).

Cause. Two things added up. The reference current is set by the vgs of an lv device, so the levels of
the shaper, which are that current in a resistor, were 10% low at the fast corner: vcg low was 1.53 V
and the CS drain at compression sat near 0.66 V. And the adaptive mode lowers vcg as the drive rises,
which flattens the gain and so lowers the one-tone P1dB, which is referred to the gain at low drive.

Fix. The output balun's primary was reduced from 7.5 nH to 6.0 nH with 0.62 pF of tuning, which lowers
the load at the drains from 159 ohm to 127 ohm (parallel equivalent, ``balun`` bench) for about 1 dB
more output at the same swing; its loss stays at 1.19 dB. The level node's load became mostly rsil,
which raises the levels at the hot corners, and both levels were raised by 0.1 V. P1dB at ff_2v7_105c
and 2.3 V became 12.96 dBm and PAE at P1dB 20.75% (commit 4ca5dd2). The fast corner remains the one
with the least margin on both rows.
