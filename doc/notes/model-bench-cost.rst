Cost of the model's block runs
==============================

The model bench first ran each held-vcg sweep on pa_cell with env_det, cg_shaper and cs_bias as in the
macro, with the shaper driving a copy of the vcg node's load so that the same runs gave the adaptive vcg.

Failure. At tt_2v5_27c the five sweeps took 2.5 minutes side by side and 11.3 CPU-minutes, and the
planted fault on the model reruns the bench at every corner, so the bench alone would have taken about
70 core-minutes of a sign-off run of 240. One sweep alone took 169 s. Without cg_shaper it took 89 s,
and without cg_shaper and cs_bias 25 s.

Cause. Every time point of an RF transient evaluates every device, and cs_bias (87 MOS devices) and
cg_shaper (31) outnumber the cell and detector (46) although they carry no RF. The time step is set by
the carrier either way.

Fix. The bias is found at DC, where it costs seconds: the code search and the shaper's static curve
with the shaper driving vcg as in the macro (an offset source in series with env), and vcs at each held
vcg with cs_bias in place. The RF sweeps then run on pa_cell and env_det alone, with vcs and vcg held
behind the output resistances of their drivers. The bench takes about 1 minute and 3 CPU-minutes per
corner (signoff sim at each corner on this machine).

Two-tone runs and the macro's sweep
-----------------------------------

The bench later gained two-tone runs of the fitted model in both modes and the whole macro's one-tone
sweep in adaptive mode, against which the model with its own envelope path is compared.

Failure. The macro's sweep over the one-tone bench's ten levels of 20 ns took 220 CPU-seconds alone at
tt_2v5_27c, more than the five block runs together (about 150 CPU-seconds). Added as it stood, it would
have taken the bench from about 2.6 to about 6 CPU-minutes a corner, and its planted fault reruns the
bench at every corner.

Cause. A level of the macro costs about 11 ms a time point against 1.4 ms for the cell and detector, and
every level needs about 2000 points at 10 ps whatever its drive. The model's own runs cost about a second
each, two-tone runs included.

Fix. The block runs, the model's sweeps and the macro's sweep use levels of 12 ns read over their last
5 ns (12 carrier periods), after 1 ns of ramp and 6 ns of settling, which halves the cost of a run. The
macro runs only the levels up to the first one at least 0.5 dB past the model's own compression point
(-16, -12, -4, -2 and 0 dBm, then 1 dB steps), and again over every level should it not compress within
them. It takes the trapezoidal rule at 20 ps, which halves its cost again: at tt_2v5_27c its gains came
within 0.026 dB and its P1dB within 0.01 dB of Gear's method at 10 ps, but its AM-PM read up to 0.44
degrees high, so the macro's phase is not compared. vcs at the held vcg values comes from one deck whose
vcg source is altered between operating points, instead of a reset for each.

Against levels of 20 ns read over 10 ns:

.. list-table::
   :header-rows: 1

   * - figure
     - 20 ns levels
     - 12 ns levels
   * - cell gain at vcg 1.88 V, each level, tt_2v5_27c
     -
     - within 0.015 dB, phase within 0.05 degrees
   * - macro gain, each level, tt_2v5_27c (Gear, 10 ps)
     -
     - within 0.035 dB (largest at -5 dBm)
   * - macro P1dB, tt_2v5_27c (Gear, 10 ps)
     - 13.93 dBm
     - 13.90 dBm
   * - gain_error_db, tt_2v5_27c and ff_2v7_105c
     - 0.1352 and 0.0993 dB
     - 0.1359 and 0.0998 dB
   * - phase_error_deg, tt_2v5_27c and ff_2v7_105c
     - 0.235 and 0.117 degrees
     - 0.233 and 0.116 degrees
   * - p1db_dbm, tt_2v5_27c and ff_2v7_105c
     - 14.05 and 13.70 dBm
     - 14.03 and 13.67 dBm
   * - p1db_fixed_dbm, tt_2v5_27c and ff_2v7_105c
     - 14.40 and 13.56 dBm
     - 14.36 and 13.53 dBm

The 20 ns figures are the bench of commit bb1cb3b, the 12 ns figures the bench with its additions, both
``signoff sim signoff/shapacg.toml model`` on this machine. Measured with ``/usr/bin/time -v`` around
``signoff sim`` (user and system time), one after the other at ff_2v7_105c, the corner with the most
macro levels, the bench took 2.84 CPU-minutes (2 minutes 9 seconds) against 2.60 for the bench of
commit bb1cb3b, with the machine's load average near 4 of 8 cores. The same pair on a machine loaded near
7 of 8 cores, before the macro took the trapezoidal rule, took 4.6 against 3.7 CPU-minutes, so the time
of a run moves by up to 40% with the load. The macro's sweep is about a third of the bench, the five
block runs about 40%, and the DC points a tenth.
