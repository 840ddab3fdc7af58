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
     - stepped sweeps of 9 levels (adaptive) and 6 levels (fixed) side by side, then in each mode one
       aiming run of 130 ns and one full run of 230 ns, the modes side by side
     - 10 ps for the sweeps and the aiming runs, 5 ps for the full runs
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
fixed mode at 10 ps, so the full two-tone runs keep 5 ps. Their total output moved by only 0.007 dB, which
is why the aiming runs can use 10 ps.

The two-tone drive search starts from a quasi-static estimate (``measure.two_tone_drive_dbm``) made from
the mode's own one-tone sweep. At tt_2v5_27c this estimate, which has no memory, leaves the output about
0.08 dB (adaptive) and 0.10 dB (fixed) low. One aiming run over a single 100 ns beat period
(``measure.envelope_power_dbm``, within 0.01 dB of the full run's total) corrects the drive, and the first
full run then landed within 0.013 dB of P1dB - 6 dB in both modes at all three corners. A close landing
matters because the fixed-mode IMD3 falls by about 4.9 dB per dB of output at tt_2v5_27c, so the 0.1 dB
tolerance of the row alone would let it move by 0.5 dB either way.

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
