Knee of the model's envelope path
=================================

The model's vcg falls from vcg high to vcg low along a knee, vlow + (vhigh - vlow) / (1 + (a/aknee)^n),
in the drive amplitude a. It was first fitted through the adaptive vcg found at each level of the sweep.

Failure. At ss_2v3_m40c the bench stopped with "1 points lie inside the knee, at least 2 are needed".
The whole fall of vcg lies between the levels at -12 dBm and -5 dBm, so at most one level lands on it.

Cause. The sweep's levels are those of the one-tone bench, chosen for compression, and are 7 dB apart
where the shaper turns over.

Fix. The detector's output is interpolated between levels as a power law of the drive (its exponent is
1.9 to 2.1 at ss_2v3_m40c, as for a square-law detector), the shaper's static curve has a point every 5 mV of env, and the
adaptive vcg is solved at 60 drives spread over the sweep. The knee is fitted through those points at
every corner. The sweep itself is unchanged, so the model is still compared with the transistors on the
same levels.
