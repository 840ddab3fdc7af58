Sign-off cost
=============

A whole ``signoff run signoff/shapacg.toml`` must finish within 30 minutes on 8 cores (240 core-minutes),
with no job (one bench at one corner, one mismatch sample or one ``at`` point) over 15 minutes. The RF
benches are allowed about 120 core-minutes over the three corners. Each bench's ``minutes`` key in
signoff/shapacg.toml is its time-out per job, set at about twice the time measured here, so that a slower
or busier machine still finishes.

Measured cost
-------------

The table gives the wall time of each job in the CI run of commit 6a5bc3a (``.ci/run`` in a fresh clone,
8 cores, nothing else running), read from the first and last file times of each job's folder under
build/signoff/shapacg/spec, and for the planted faults under build/signoff/shapacg/faults. The jobs ran
about eight at a time, and the two-tone and model jobs run several simulations at once, so a job's time
here is longer than the same job alone (about 1.3 times for the one-tone sweep, and 2.0 against 1.0
minutes for the model bench). A core-minute column would need each job's CPU time, which signoff does not
keep.

.. list-table::
   :header-rows: 1

   * - bench
     - jobs
     - longest job (minutes)
     - all jobs (minutes)
     - simulations at once in a job
     - time-out (minutes)
   * - twotone
     - 3
     - 8.6
     - 25.2
     - 4 at tt_2v5_27c, 2 elsewhere
     - 15
   * - onetone
     - 6 (corner supply and 2.3 V)
     - 6.5
     - 35.0
     - 1
     - 12
   * - trim
     - 120 (40 samples a corner)
     - 0.8
     - 32.9
     - 1
     - 4
   * - system
     - 3
     - 5.2
     - 15.3
     - 1
     - 12
   * - envelope
     - 3
     - 3.4
     - 9.4
     - 1
     - 15
   * - vdspeak
     - 3 (2.7 V)
     - 3.0
     - 8.5
     - 2
     - 8
   * - model
     - 3, and 3 more for its planted fault
     - 2.0
     - 5.1, and 2.5 for the fault
     - 5
     - 8
   * - stability
     - 3
     - 1.2
     - 3.2
     - 1
     - 4
   * - flow
     - 1
     - 2.1
     - 2.1
     - 2 cores for OpenROAD
     - 10
   * - startup
     - 3, and 3 more for its planted fault
     - 0.4
     - 0.9, and 1.1 for the fault
     - 1
     - 2
   * - idle
     - 1 (tt_2v5_27c only)
     - 0.2
     - 0.2
     - 1
     - 2
   * - logic
     - 1, and 1 more for its planted fault
     - under 0.1
     - under 0.1
     - 1
     - 2
   * - balun
     - 1 (tt_2v5_27c only)
     - under 0.1
     - under 0.1
     - 1
     - 2

The spec check took 18.0 minutes, the planted faults 1.6 minutes and the whole ``.ci/run`` 21 minutes 22
seconds. The RF benches (twotone, onetone and vdspeak) took about 69 job-minutes. The model bench costs
about 3 CPU-minutes a corner alone, because its RF sweeps run on the cell and detector and find the bias
at DC (note on the cost of the model's block runs); with its fault it adds about 8 job-minutes, and the
flow 2.

The model bench later gained the whole macro's one-tone sweep and the model's two-tone runs in both modes.
Its levels are 12 ns long and the macro sweeps only up to its compression point, so the bench took 2.84
CPU-minutes at ff_2v7_105c (``/usr/bin/time -v`` around ``signoff sim``, user and system time) against
2.60 for the bench of commit bb1cb3b run just before it, and 2 minutes 9 seconds. It runs at most two
simulations at once after its block runs, so its time-out of 8 minutes holds on a machine of 2 cores.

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
     - one stepped sweep of 10 levels of 20 ns
     - 10 ps
   * - twotone
     - in each mode a stepped sweep of 8 levels run as two halves side by side, then two runs of 200 ns
       side by side, and a third only where the two do not bracket the target output (section on the
       slower machine below)
     - 10 ps for the sweeps (Gear), 10 ps for the full runs (trapezoidal)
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
fixed mode at 10 ps with Gear's method. At ff_2v7_105c 10 ps moved it by 2.2 dB (-34.97 against
-37.17 dBc at the same drive), which a CI run of commit 903c766, with 10 ps at ss_2v3_m40c and
ff_2v7_105c, showed; a run at 2.5 ps gave -37.17 dBc, so 5 ps is within 0.01 dB of the converged figure
there (note on the two-tone step). Gear's method damps the carrier at 42 points a period; the
trapezoidal rule does not. On the decks of the CI run of commit 2b2643a, at the same drives, the
trapezoidal rule at 10 ps gave IMD3 0.21 dB (tt_2v5_27c), 0.13 dB (ss_2v3_m40c) and 0.10 dB
(ff_2v7_105c) above Gear's at 5 ps in adaptive mode, and 0.10 dB above in fixed mode at tt_2v5_27c,
always on the worse side, with the total output within 0.01 dB, in half the time. The full runs take
the trapezoidal rule at 10 ps, so the improvement over fixed bias reads about 0.1 dB low.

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
7.896 dBm). These runs were made with the cell's common-source units as one m=20 instance, which
leaves the nominal figures as they are and was later dropped (below).

Solver tolerance
----------------

The RF benches read whole tones, and their stepped sweeps are held by the truncation error near
compression, not by the largest step. They take reltol 1e-3 in place of the project's 1e-4
(``rfbench.RF_OPTIONS``). Against 1e-4 at tt_2v5_27c the one-tone sweep moved P1dB by 0.019 dB, the
gain by 0.001 dB and PAE by 0.08 (0.3% of its value) with 26,946 time points in place of 56,738, and a
two-tone run at 5 ps moved IMD3 by 0.04 dB in adaptive and 0.02 dB in fixed mode, and the peak drain
voltages of vdspeak moved by at most 3 mV. The trim bench took the
same codes and currents to four digits in four mismatch samples in four fifths of the time. The envelope
bench's lags moved by at most 0.005 ns and its ripple rejection by 0.2 dB; it now reads one beat period
after 50 ns of settling in place of two, which put the lags up to 0.02 ns higher, and its transient is
150 ns long in place of 250 ns. The trim steps strobe the comparator 2 ns after their operating point in
place of 20 ns and take steps of at most 1 ns in place of 0.5 ns, with the same codes and currents in
four samples at tt_2v5_27c and four at ss_2v3_m40c. The vdspeak bench runs its two modes side by side,
since it ends the CI run with the system and envelope decks. The system bench found the
same code and current, and a gain 0.012 dB higher, with steps of at most 1 ns through the trim, in 301 s
against 518 s; its middle RF level, which no figure read, was dropped. The DC code search, the
stability, start-up and idle benches keep 1e-4. Each change was compared on decks of the CI run of commit
903c766, one bench at a time.

Two ways of making the solver's work smaller were tried and dropped. The twenty 20 um common-source units
of each side of the cell and of its replica, one instance each with m=20, cut the time per point by
about 30% with the same nominal figures. But the kit draws the spread of L (2 nm) once per instance and
not from the area, so the m=20 cell and replica spread like single units: in the CI run of commit 903c766
the trimmed error reached 6.48% (six of 120 samples over 5%) and the fixed-mode error 7.34%, against
2.92% with separate instances (an op of 20 seeds: 2.5% spread of the drain current with m=20, 0.77% with
twenty instances). One 400 um instance of 80 fingers has the same fault and PSP gives it 8% less gate
capacitance than twenty four-finger devices, which moved IMD3 by 0.56 dB. The units stay separate. And
the code steps of the trim search were applied with ``alter`` on the code sources in place of
``alterparam`` and a reset, to spare a parse of the netlist at each step; the codes came out one to
three steps higher than with the reset and than the system bench's own trim, at no saving in time, so the
search keeps the reset.

The one-tone sweep lost its levels at -8 and +4 dBm, the second the costliest of the sweep. The two
lowest levels still set the small-signal gain and the 1 dB steps from -3 to +3 dBm take in the
compression point at every corner. At tt_2v5_27c and ff_2v7_105c, at the corner supply and at 2.3 V,
P1dB, its input, the gain and PAE came out within 0.01 dB and 0.01 of the twelve-level sweep in the CI
run of commit ee19d18.

Whole run
---------

``.ci/run`` in a fresh clone of commit 6f2f893 took 27 minutes 50 seconds, and the runs of later commits
showed where that time went: a two-tone job ran past its 15 minutes under load (commit
961e7a3), the merged common-source units failed the trim rows (903c766, note on the merged units) and a
stability job ran past its 2 minutes while other simulations shared the machine (2b2643a). The run of
commit e7eec05, with the two-tone search of two bracketing runs, the trapezoidal full runs, reltol 1e-3
where it moved no figure and the shorter envelope and system transients, took 22 minutes 15 seconds and
ended in SIGNOFF OPEN, with every row met but those whose benches are not built yet. The benches start
in the order of the rows of the locked limits, so vdspeak, system and envelope end the run.

The same machine is not equally fast from one run to the next. Runs of commits ee19d18 and e34dc24,
which changed only documents and the one-tone levels, took 25 minutes 17 seconds and 27 minutes 18
seconds, every bench 15 to 35% slower than in the run of e7eec05. The run of commit b95d5ac, with the
ten-level one-tone sweep, trim steps of 1 ns and vdspeak's modes side by side, took 22 minutes 19
seconds (spec check 20.3 minutes, longest job twotone at 9.5 minutes) and ended in SIGNOFF OPEN with the
same figures. The CI machine took 12% longer than this one on commit 961e7a3.

The run of commit 6a5bc3a added the model bench with its fault, the logic bench with its fault and the
flow, and took 21 minutes 22 seconds against 22 minutes 19 seconds for b95d5ac without them. Its
longest two-tone and one-tone jobs took 8.6 and 6.5 minutes, against 9.6 and 8.5 in the run of e7eec05,
and the new jobs ran from 12.7 to 16.5 minutes into the spec check, beside vdspeak, system
and envelope, which end it at 18.1 minutes. It ended in SIGNOFF PASS. With 21 to 27 minutes here, the CI
machine's 12% gives 24 to 30.5 minutes, so the slowest case is still about at the budget. The run of
commit 1e5c826, whose benches differ only in the model bench's DC point for the fixed mode, took 22
minutes 35 seconds (spec check 19.5 minutes) with the same figures; its trim jobs took 44 job-minutes
against 33. The next
savings would be the trim bench (about 33 job-minutes for its 120 samples) and the two-tone jobs.

Core-minutes with the package and the traps
-------------------------------------------

The budget is now 150 core-minutes (user plus system time of ``/usr/bin/time -v`` around the whole
``.ci/run``) and 30 minutes on 8 cores, and every job's time-out must hold on a machine of 2 cores. Every
bench that runs several simulations at once takes at most as many as the machine gives it
(``rfbench.workers``: the cores of the process's affinity, and ``SHAPACG_JOBS`` if it is set lower).

.. list-table::
   :header-rows: 1

   * - run
     - wall time
     - core-minutes
     - verdict
   * - ``.ci/run`` of commit 805d831 in a fresh clone on this machine
     - 22 min 53 s
     - 159.3
     - SIGNOFF PASS
   * - ``make signoff`` of commit bdc2144, beside a record on two cores
     - 22 min 28 s
     - 119.3
     - SIGNOFF FAIL (the planted start-up fault, see below)
   * - ``.ci/run`` of commit 0bca333 in a fresh clone with an empty HOME, alone on this machine
     - 20 min 15 s
     - 120.8
     - SIGNOFF OPEN (the model's improvement at ss_2v3_m40c, listed)

The per-bench figures below sum the CPU time of every process of each bench's jobs, sampled once a
second from /proc (the sampler misses processes that live under a second, so the sums are slightly low).

.. list-table::
   :header-rows: 1

   * - bench
     - 805d831 (core-minutes)
     - bdc2144 (core-minutes)
     - what changed
   * - trim
     - 42.3
     - 26.6
     - the strobe steps at trtol 30, same codes and currents in 18 samples; the package's wires and the
       logic inputs' pad capacitance added time first
   * - twotone
     - about 24
     - 23.0
     - one aiming run of a beat period, then one full run per mode; the fixed mode starts from the
       adaptive sweep; the package adds about a third to every transient of the macro
   * - system
     - 11.5
     - 16.2
     - the package alone
   * - onetone
     - 18.0
     - 14.2
     - levels of 15 ns read over 5 ns
   * - vdspeak
     - 14.6
     - 7.1
     - three levels, the first drive from a parabola
   * - model
     - 7.7
     - 7.3
     - two-tone runs of the model in both modes and the macro's own sweep added, the operating points
       without their first Newton attempt
   * - planted faults (the model and start-up reruns)
     - 8.9
     - 7.4
     -
   * - envelope
     - 7.7
     - 6.4
     -
   * - stability
     - 3.5
     - 2.5
     - the cell's ports also from 10 MHz
   * - traps
     -
     - 0.9
     - new
   * - startup, idle and the drawn blocks' own runs
     - 1.7
     - 3.4
     - the start-up ramp in steps of at most 10 ns from commit cff6ed9 adds about 1.5 more

The run of bdc2144 failed one planted fault: the faulty start-up at ss_2v3_m40c stopped on 'timestep too
small' at 6.8 us, which signoff counts as no figure, so the fault was not caught. The start-up bench now
takes steps of at most 10 ns, and the faulty and the sound start-up then run through with the same figures
(0.898 to 1.092 of 12 mA sound, 2.57 faulty at ss_2v3_m40c), at about 25 CPU-seconds a corner in place of
12.

The longest job, the two-tone bench at tt_2v5_27c with both modes, took 4 minutes 57 seconds and
9.6 CPU-minutes when run alone on two cores (``taskset -c 0,1 signoff sim signoff/shapacg.toml twotone
--corner tt_2v5_27c`` at commit bdc2144), against its time-out of 15 minutes.

A machine 2.3 times slower
--------------------------

CI passed on commit c495734 in 1180 s and failed on commit 204d64a after 2763 s. ``.ci/run`` of 204d64a in
a fresh clone with an empty HOME on the machine of this section (8 cores) took 44 minutes 27 seconds and
275.7 core-minutes (user 16411.6 s, system 128.7 s, without what the killed jobs would have taken), and
ended in SIGNOFF FAIL: the two-tone jobs ran past their 15 minutes at every corner, the system jobs past
their 12 and the stability job at ss_2v3_m40c past its 4 (note on the sign-off time-outs). Every row that
was measured was met, the planted faults were caught, and env_det and cg_shaper passed. The table gives the
job-minutes of each bench in that run, from the first and last file times of each job's folder (a killed
job counts up to its last file), and the time of one job of the bench alone (``/usr/bin/time -v`` around
``signoff sim build/... BENCH --corner``, with up to seven simulations of other benches beside it).

.. list-table::
   :header-rows: 1

   * - bench
     - job-minutes in the run of 204d64a
     - one job alone (minutes, CPU-minutes)
     - time-out now (minutes)
   * - trim (120 jobs)
     - 73.4
     - 0.55, 0.55 (one sample at tt_2v5_27c, ngspice alone)
     - 4
   * - onetone (6 jobs)
     - 47.1
     - 7.9 at ss_2v3_m40c with its 2.3 V job beside it, 7.8 each
     - 20
   * - twotone (3 jobs, killed)
     - 27.8
     - 7.2 at tt_2v5_27c, 27.3; 9.9 at ss_2v3_m40c, 18.9; 8.0 at ff_2v7_105c, 15.1 (commit dfa4a26)
     - 25
   * - envelope
     - 18.7
     - 7.5 at ss_2v3_m40c, 7.5
     - 20
   * - model
     - 16.1
     - 3.6 at tt_2v5_27c, 5.4, three simulations at once (commit dfa4a26)
     - 12
   * - vdspeak
     - 15.6
     - 4.0 at ss_2v3_m40c, 7.4
     - 10
   * - stability
     - 10.2
     - 2.8 at ss_2v3_m40c, 2.8
     - 8
   * - startup
     - 5.2
     - 1.4 at ss_2v3_m40c, 1.4
     - 4
   * - system (3 jobs, killed)
     - under 1 (the deck writes its files at the end)
     - 17.5 at ss_2v3_m40c, 17.5 (commit 038daaf); 8.1, 11.4 and 8.0 at tt, ss and ff, 8.0, 11.3 and 7.8
       (commit dfa4a26)
     - 25

Two-tone window. A run of 230 ns at tt_2v5_27c in each mode (the drives of the run of 204d64a, -6.002 and
-6.236 dBm), read over windows of one beat period of 100 ns as half of the tones' 200 ns period, shows
that the first 100 ns are still settling, in IMD3 of the worse sideband (lower, upper) and total output:

.. list-table::
   :header-rows: 1

   * - window from (ns)
     - adaptive (dBc)
     - adaptive total (dBm)
     - fixed (dBc)
     - fixed total (dBm)
   * - 30
     - -40.98, -44.32
     - 7.855
     - -36.21, -37.00
     - 7.856
   * - 60
     - -42.11, -43.13
     - 7.860
     - -36.10, -37.41
     - 7.854
   * - 90
     - -42.54, -42.78
     - 7.868
     - -36.27, -37.78
     - 7.863
   * - 110
     - -42.50, -42.97
     - 7.881
     - -36.37, -37.32
     - 7.862
   * - 130
     - -42.49, -42.98
     - 7.881
     - -36.34, -37.38
     - 7.863

Over the whole 200 ns from 30 ns, as the bench read it before, the same runs gave -41.82 and -36.06 dBc,
which average the settling in. The bench now reads one beat period after 100 ns of settling. The
antiperiodic reading is exact for the tones and all odd-order products; on a third-order polynomial with
even-order output 40 dB under the tones it reads the products within 0.02 dB of the whole period
(tests/test_measure_spectrum.py). With the trapezoidal rule the run's step stays at 10 ps: at 15 ps the
adaptive IMD3 moved by 0.36 and 0.66 dB and at 20 ps by 1.9 and 2.9 dB, and the run at 20 ps took 197
CPU-seconds against 231 at 15 ps.

Each mode's first drive is the quasi-static drive from its own sweep less 0.12 dB, and its two runs stand
0.15 dB either side of it. That drive had landed 0.07 to 0.13 dB of output above the target in the aiming
runs of ``signoff sim`` at each corner on the circuits of 5da66dc; with it, the first pairs at every
corner bracketed the target (two runs a mode).

The system bench's run at ss_2v3_m40c had 44,664 time points, 16,723 of them in its 80 ns of RF at about
6 ps and the rest in the trim at up to 0.5 ns, most of the quiet stretches at the limit. Its RF levels
are now 15 ns each and start 2.1 us sooner; steps of at most 2 ns halved the points of the first
1.5 us, but with at most 1 ns, and with no limit, the cosimulation stopped at 3.70 us at ss_2v3_m40c
(time reversal), so the limit stays.

Under the load of a whole run a job takes longer than alone: at the start of a run the six one-tone jobs
run beside the three two-tone jobs, 14 simulations on 8 cores, and the two-tone job at ss_2v3_m40c, with
9.5 CPU-minutes on its longest path, then takes about 17 minutes. The jobs of the two-tone, one-tone,
system and envelope benches therefore run past the 15 minutes that a job may take, and their time-outs
are set at about 1.5 times their time under that load, up to 25 minutes. The whole run is about twice the
150 core-minutes of the budget. Both are listed in signoff/pending. The savings that remain are in the
trim bench (about 70 core-minutes for its 120 samples, about 1 second a strobe step in the reset and 1.3
seconds in the operating point's gmin stepping) and in the one-tone bench's six jobs.

``.ci/run`` of commit 1405c44 (the benches of dfa4a26) in a fresh clone with an empty HOME on the same
machine took 45 minutes 28 seconds and 292.8 core-minutes (user 17436.7 s, system 131.3 s) and ended in
SIGNOFF OPEN, its one open item the listed model row at ss_2v3_m40c; env_det and cg_shaper passed, and the
planted faults were caught (333 s). The spec check took 37.3 minutes. Every job finished within its
time-out; the longest of each bench, from its folder's file times: twotone 15.4 minutes (ss_2v3_m40c;
13.5 at tt_2v5_27c, 12.8 at ff_2v7_105c), system 12.0 (ss_2v3_m40c), onetone 11.1, envelope 6.2, model
5.0, vdspeak 5.0, stability 4.1, flow 3.3, startup 1.7, trim 1.7 (77.5 job-minutes over its 120 samples).
The figures equal those of the ``signoff sim`` runs above.

