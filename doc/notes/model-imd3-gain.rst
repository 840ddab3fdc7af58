The model's improvement of adaptive over fixed bias
===================================================

The row model_imd3_gain holds the IMD3 improvement of adaptive over fixed CG bias at every corner to at
least 4 dB, from two-tone runs of the model that the model bench fits at that corner. The specification
holds the same improvement on transistors at tt_2v5_27c only, and the model stands in for the transistors
at the other corners.

Failure. At commit 120a67a the row is missed at tt_2v5_27c and ff_2v7_105c (runs of ``make
model-records``, which runs the model bench at each corner). The transistors' figures are those of the
two-tone bench at the same commit (``signoff sim signoff/shapacg.toml twotone --corner tt_2v5_27c`` and
``make twotone-corners``):

.. list-table::
   :header-rows: 1

   * - corner
     - model, adaptive / fixed (dBc)
     - model improvement (dB)
     - transistors, adaptive / fixed (dBc)
     - transistors' improvement (dB)
   * - tt_2v5_27c
     - -37.09 / -33.23
     - 3.86
     - -38.46 / -33.74
     - 4.72
   * - ss_2v3_m40c
     - -39.59 / -35.07
     - 4.52
     - -40.24 / -35.24
     - 5.00
   * - ff_2v7_105c
     - -36.31 / -35.66
     - 0.65
     - -37.14 / -36.48
     - 0.66

Cause at ff_2v7_105c. The circuit's own improvement is 0.66 dB there, and the model gives it within
0.01 dB. The shaper moves vcg by 0.10 V at that corner (vcg high 1.89 V, vcg low 1.79 V in the model
bench) against 0.22 V at tt_2v5_27c, so the adaptive mode can flatten little of the cell's expansion. The
remedy lies in the circuit, whose vcg span and knee must track across corners.

Cause at tt_2v5_27c. The model's adaptive IMD3 lies 1.4 dB above the transistors', its fixed-mode IMD3
0.5 dB above. Its vcg follows a knee, vlow + (vhigh - vlow) / (1 + (a/aknee)^n), which is symmetric in
the logarithm of the drive, while the shaper leaves vcg high slowly and settles onto vcg low within a few
dB. The fitted knee lies up to 28.6 mV from the quasi-static trajectory of the block runs, near -4.4 dBm
of drive, where the two-tone envelope's crest sits at the test level. In the comparison with the macro's
one-tone sweep the model's vcg is 1.844 V at -4 dBm against the macro's 1.821 V, and its gain 0.20 dB
high.

Attempt. A knee of the form vlow + (vhigh - vlow) (1 - tanh((a/aknee)^n)), which leaves vcg high as a
power of the drive and settles exponentially, fits the trajectory within 7.3, 2.5 and 7.8 mV at tt, ss
and ff, against 28.6, 20.3 and 14.5 mV, and brought the gain against the macro's sweep from 0.20, 0.15
and 0.16 dB to 0.17, 0.13 and 0.12 dB (same block runs, the macro by Gear's method at 10 ps). Its
improvements were 5.07, 3.82 and 1.15 dB, against the transistors' 4.72, 5.00 and 0.66 dB: nearer at
tt_2v5_27c, further at the other two corners, with a sideband asymmetry of 12.5 dB at ss_2v3_m40c against
4.28 dB on transistors. The model keeps its first knee, whose improvement lies within 0.86 dB of the
transistors' at every corner, against 1.18 dB for the other. Both forms leave out the slower memory of
the cell (its CS gate bias, about 58 ns) and take one vcg lag at every corner, which the two-tone runs
see and the one-tone sweeps do not.

The row stays in signoff/pending as missed at tt_2v5_27c and ff_2v7_105c. At tt_2v5_27c the
specification's own row on transistors holds with 4.72 dB.
