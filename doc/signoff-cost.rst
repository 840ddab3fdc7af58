Sign-off cost
=============

A whole ``signoff run signoff/shapacg.toml`` must finish within 30 minutes on 8 cores (240 core-minutes),
with no job (one bench at one corner, one mismatch sample or one ``at`` point) over 15 minutes. The RF
benches are allowed about 120 core-minutes over the three corners. Each bench's ``minutes`` key in
signoff/shapacg.toml is its time-out per job, set at about twice the time measured here, so that a slower
or busier machine still finishes.

Measured cost
-------------

Each bench was run alone with ``/usr/bin/time -v signoff sim signoff/shapacg.toml BENCH --corner CORNER``
on the code of commit 2de4d45, on the 8-core design machine while it carried other work (load average 4
to 8), so the figures can be 20% apart from one run to the next. The RF benches were run at all three
corners, the others at tt_2v5_27c only and taken to cost the same elsewhere. The trim bench ran with
``--samples 2`` and is scaled to 40 samples.

.. list-table::
   :header-rows: 1

   * - bench
     - jobs at each corner
     - CPU minutes per job at tt_2v5_27c
     - core-minutes, three corners
     - time-out (minutes)
   * - idle
     - 1 (tt_2v5_27c only)
     - 0.1
     - 0.1
     - 2
   * - onetone
     - 2 (corner supply and 2.3 V)
     - 5.1
     - 23.6
     - 12
   * - stability
     - 1
     - 0.4
     - 1.2
     - 2
   * - startup
     - 2 (with the planted fault)
     - 0.15
     - 0.9
     - 2
   * - trim
     - 40
     - 0.39
     - 47
     - 2
   * - twotone
     - 1
     - 12.4 (7.0 wall, two cores)
     - 36.6
     - 15
   * - vdspeak
     - 1 (2.7 V)
     - 3.3
     - 8.6
     - 8
   * - system
     - 1
     - 5.9
     - 17.7
     - 12
   * - envelope
     - 1
     - 3.5
     - 10.5
     - 8
   * - balun
     - 1 (tt_2v5_27c only)
     - 0.02
     - 0.02
     - 2

The sum is about 146 core-minutes, of which the RF benches (onetone, twotone and vdspeak) take 69. On 8
cores the run should take about 20 minutes, set by the sum rather than by the longest job (twotone, 7
minutes of wall time). The twotone job runs two simulations at once for most of its time, so it takes two
cores.

How the RF benches spend their time
-----------------------------------

Almost all of the time is in transient runs of the whole macro, whose cost goes with the number of time
points. A one-tone level needs at least 2000 points of 10 ps, and a level near compression about twice
that, because the truncation error then holds the step near 5 ps.

.. list-table::
   :header-rows: 1

   * - bench
     - runs per job
     - step
   * - onetone
     - one stepped sweep of 12 levels of 20 ns
     - 10 ps
   * - twotone
     - stepped sweeps of 8 levels (adaptive) and 6 levels (fixed), each run as two halves side by side,
       then in each mode two full runs of 230 ns side by side, and a third only where the two do not
       bracket the target output
     - 10 ps for the sweeps, 5 ps for the full runs at tt_2v5_27c and 10 ps at the other corners
   * - vdspeak
     - in each mode a stepped sweep of 4 levels of 20 ns and one run of 30 ns at one drive
     - 10 ps

A stepped level is read over its last 10 ns before the 1 ns ramp to the next level, which leaves 9 ns to
settle. The reading window is worked out by ``measure.SteppedSweep``, which also places the ramps of the
source. A run at one drive in vdspeak starts from the undriven state, in which vcg is still falling after
10 ns, so it is read from 19 ns to 29 ns.

The accuracy of these settings was checked against the first cut's (5 ps, 40 ns levels, 20 ns windows) at
tt_2v5_27c. At 10 ps each one-tone level moved by at most 0.016 dB. With the shorter levels as well, and
against the first cut's waveforms read with the corrected window, P1dB moved by at most 0.011 dB, the gain
by 0.001 dB and PAE by 0.4% of its value. The two-tone IMD3 moved by 0.2 dB in adaptive mode and 0.7 dB in
fixed mode at 10 ps, so the full two-tone runs of the comparison at tt_2v5_27c keep 5 ps. At the other
corners only the imd3 row is read, whose margin is about 7 dB, and those runs take 10 ps.

The two-tone drive search starts from a quasi-static estimate (``measure.two_tone_drive_dbm``) made from
the mode's own one-tone sweep. This estimate has no memory and has missed the total output by up to
0.1 dB either way at tt_2v5_27c (0.08 to 0.10 dB low at commit 6f2f893, 0.10 dB high after the sweeps were
split). An earlier bench corrected it with an aiming run of one beat period before each full run, which
put three runs in a row on the job's critical path. The two first full runs now stand 0.15 dB of drive
below and above the estimate, side by side, and the figures are read at P1dB - 6 dB by linear
interpolation in dB between the two runs whose total outputs bracket it (``measure.two_tone_at_total``,
tested on a third-order law); a pair that does not bracket the target gets a third run aimed 0.05 dB past
it, and IMD3 is never extrapolated. Reading at the target itself matters because the fixed-mode IMD3
moves by about 3 to 5 dB per dB of output at tt_2v5_27c, so a run within the old 0.1 dB tolerance alone
could move it by 0.5 dB.

Each stepped sweep of the two-tone bench runs as two halves side by side. The second half starts with the
last level of the first as a settling level whose reading is dropped: that level, started from the
undriven state, read 0.026 dB below its value in one run at tt_2v5_27c, and the levels after it followed
the same step as in one run: P1dB came out at 13.90 dBm against 13.93 dBm from one run.

At tt_2v5_27c the new search gave IMD3 -38.62 dBc (adaptive) and -33.84 dBc (fixed), an improvement of
4.78 dB, against -38.63, -33.88 and 4.75 dB from the aiming search on the same circuit; both pairs of
full runs bracketed the target (7.857 and 8.160 dBm adaptive, 7.865 and 8.174 dBm fixed, target
7.896 dBm). The job took 7.5 minutes of wall time, and at ss_2v3_m40c (adaptive mode only, 10 ps) 7.2
minutes, the two running side by side with six simulations at once (``signoff sim`` on the working tree
that became the next commit).

The cell's common-source devices and their replica were twenty separate 20 um instances a side, which
the solver evaluated one by one. They are now one instance with m=20 each (the vcs diode one with m=4):
the same circuit, with the kit's threshold spread scaled by 1 / sqrt(m w l), the spread of the twenty in
parallel. The time per time point fell by about 30% (9.97 to 6.9 ms over 180 ns of the one-tone sweep at
tt_2v5_27c, both runs side by side), and the figures at tt_2v5_27c stayed within 0.03 dB (P1dB 13.95 dBm,
gain 13.51 dB, PAE 25.0%, IMD3 -38.63 dBc and imd3_gain 4.75 dB with the earlier two-tone search).
A single 400 um instance of 80 fingers was tried first and rejected: PSP gave it 8% less gate
capacitance than twenty four-finger devices, which moved IMD3 by 0.56 dB.

Whole run
---------

Three changes followed the measurements above. The two-tone bench runs the fixed mode only at
tt_2v5_27c, where the improvement over fixed bias is held, so its jobs at the other corners cost about
half. The envelope bench's transient runs at 10 ps, which moved the lag at tt_2v5_27c by 0.001 ns and the
ripple rejection by 0.2 dB against 5 ps (extracted blocks, commit 6f2f893). And env_det and cg_shaper are
simulated from their extracted layouts, which makes the envelope bench's transient about twice as long.

``.ci/run`` in a fresh clone of commit 6f2f893, on this 8-core machine with nothing else running, took
27 minutes 50 seconds, 25 minutes of it in ``signoff run signoff/shapacg.toml``; the two drawn blocks'
configurations took under a minute each. In that run the benches started in the order of the rows of the
locked limits rather than of the benches, so the envelope bench, whose rows come last, ended the run.
