Sign-off time-outs on a slower machine
======================================

Fault
-----

CI failed on commit 204d64a after 2763 s, where it had passed on commit c495734 in 1180 s. ``.ci/run`` of
204d64a in a fresh clone on the machine of this note took 44 minutes 27 seconds and 275.7 core-minutes and
ended in SIGNOFF FAIL. Every row that was measured was met and the three planted faults were caught, but
jobs ran past their time-outs: the two-tone bench at every corner (15 minutes), the system bench at every
corner (12 minutes) and the stability bench at ss_2v3_m40c (4 minutes).

Cause
-----

The machine, like CI's, runs the same jobs about 2.3 times slower than the one on which the time-outs
were set at about twice each job's time. The time-outs were no longer twice anything, and two things made
it worse:

- The jobs of a sign-off run share the cores. signoff starts eight or nine jobs at once, and the benches
  that run several simulations add to them: at the start six one-tone jobs ran beside three two-tone jobs
  (14 simulations on 8 cores), and near the end three model jobs of five simulations each ran beside the
  system, envelope and vdspeak jobs (about 20). A job then took up to 2.5 times its time alone.
- The stability bench's finer sweep of the cell's own ports (commit 9371aef) took its job at ss_2v3_m40c
  from 2 minutes 33 seconds to 2 minutes 46 seconds alone, past 4 minutes under that load; and the system
  bench's steps of at most 0.5 ns (commit 038daaf) hold the trim's quiet stretches at 0.5 ns: alone at
  ss_2v3_m40c it took 17 minutes 29 seconds.

Fix
---

- Two-tone bench: each mode's first drive comes from its own sweep, and two runs a mode stand either side
  of it side by side, read between them. A run is 100 ns of settling and one beat period of 100 ns, read as
  half of the tones' 200 ns period, in place of an aiming run of 130 ns and a full run of 230 ns one after
  the other. The windows of a run of 230 ns showed that the first 100 ns were still settling (record of
  the Sign-off cost), so IMD3 now reads the settled cell: -42.49 dBc at tt_2v5_27c against -41.78.
- System bench: the trim starts 0.2 us earlier, the cell current is read 0.3 us after the reference is
  removed, and the two RF levels are 15 ns long, read over their last 5 ns as the one-tone bench reads
  its levels. The code, the current and the gain came out the same at every corner.
- Model bench: three simulations at once in place of five.
- Time-outs: about 1.5 times each job's time under the load of a sign-off run on this machine.

What is still open
------------------

``.ci/run`` of commit 1405c44 in a fresh clone ended in SIGNOFF OPEN in 45 minutes 28 seconds, every job
within its time-out. The whole run still does not fit the budget of the Sign-off cost on this machine:
292.8 core-minutes against 150, and the two-tone job at ss_2v3_m40c took 15.4 minutes under the load of the
run, so the two-tone, one-tone, system and envelope time-outs are set above 15 minutes. Both are listed in
signoff/pending (signoff_budget). The next savings are named in the record of the Sign-off cost.
