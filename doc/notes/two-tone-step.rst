Two-tone runs at 10 ps at the fast corner
=========================================

To keep the two-tone job inside its 15 minutes, its full runs at ss_2v3_m40c and ff_2v7_105c were given
10 ps steps, on the strength of a check at tt_2v5_27c, where 10 ps had moved IMD3 by 0.2 dB (adaptive)
and 0.7 dB (fixed) against 5 ps.

Failure. The CI run of commit 903c766 gave an IMD3 of -34.97 dBc at ff_2v7_105c, where the run before
(5 ps) had given -37.24 dBc at almost the same output. The row still held, by 5 dB, but the figure was
the integration's and not the circuit's.

Cause. At the same drive (total output 7.50 dBm) the full run gave -34.97 dBc at 10 ps with Gear's
method, -37.17 dBc at 5 ps and -37.17 dBc at 2.5 ps, and with the trapezoidal rule -36.96 dBc at 10 ps
and -37.16 dBc at 5 ps. Gear's damping at 10 ps, about 42 points in a carrier period, is not the same at
every corner, so a check at one corner does not carry to another.

Fix. Gear's method at 5 ps is within 0.01 dB of the 2.5 ps figure at ff_2v7_105c, but at 5 ps the
two-tone job took 14 minutes in a loaded CI run (commit 2b2643a). The trapezoidal rule, which does not
damp the carrier, gave at 10 ps an IMD3 within 0.21 dB of Gear's at 5 ps at all three corners, always on
the worse side, in half the time, and the full runs take it (record of the Sign-off cost).
