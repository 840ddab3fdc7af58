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
