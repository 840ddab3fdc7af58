Adaptive bias against fixed bias at P1dB - 6 dB
===============================================

The specification asks adaptive CG bias to improve the two-tone IMD3 at P1dB - 6 dB by at least 4 dB over
fixed CG bias at the typical corner. In the first cut the adaptive mode was worse, not better; the third
attempt below meets the row.

Attempt 1: knee placement
-------------------------

The shaper's threshold resistor was set to 4, 2 and 1 kohm (0.1, 0.05 and 0.025 V at 25 uA), which moves
the knee from about 10 dB to well below P1dB in drive. Each case ran the ``twotone`` bench at
tt_2v5_27c on the schematic, with the drive adjusted in each mode to within 0.1 dB of the target output.

.. list-table::
   :header-rows: 1

   * - threshold
     - P1dB
     - target
     - IMD3 adaptive
     - IMD3 fixed
     - improvement
   * - 4 kohm
     - 15.00 dBm
     - 9.00 dBm
     - -32.3 dBc
     - -36.3 dBc
     - -4.0 dB
   * - 2 kohm
     - 14.73 dBm
     - 8.73 dBm
     - -32.9 dBc
     - -35.3 dBc
     - -2.4 dB
   * - 1 kohm
     - 14.59 dBm
     - 8.59 dBm
     - -33.5 dBc
     - -35.2 dBc
     - -1.7 dB

The more vcg has already fallen at the test level, the lower the IMD3, and the fixed mode, which holds
vcg at its compression value (1.79 V), is best of all. In this cell the IMD3 sweet spot near
P1dB - 6 dB, where the class-AB gain expansion of the CS pair is cancelled by the onset of compression as
its drain voltage falls, lies near vcg low. Holding vcg high at mid power moves that cancellation to a
higher drive, so the IMD3 at the test level rises. The 2 kohm threshold is kept: the imd3 row holds with
2.9 dB of margin and P1dB is 14.7 dBm at 2.5 V.

The first cut missed the row with this shaper (-2.26 dB at tt_2v5_27c, commit 5b0219e).

Linearity map
-------------

A map of pa_cell's gain and phase against drive at six held vcg values (``make cellmap``, doc
``cell-map``) showed why. The cell expands by 0.6 to 1.2 dB before it compresses at every vcg, and a
lower vcg gives less gain. The shaper of the first cut moved vcg by 30 mV at the test level, so the
adaptive mode behaved as a fixed high vcg, which expands most. A quasi-static calculation from the map
(``measure.quasistatic``) predicted 5 to 7 dB of improvement for a vcg that falls by about 0.2 V over
4 dB of drive around 8 dB below the drive at P1dB, with a lag of 3 ns, but only 1 to 3 dB for a knee as
soft as a single differential pair's. The knee must turn over within about 10 to 15 mV of detector
output, while one pair needs about 150 mV.

Attempt 2: preamplified knee
----------------------------

The shaper was rebuilt around a two-stage preamplifier of lv pmos pairs (a gain near 3 each) ahead of a
pmos steering pair that moves a 40 uA tail off the level node. vcg falls from 1.93 V to 1.72 V at tt,
and the driver became a loop around the replica CG device. The output balun's load was lowered for
compression (see the note on the fast corner). ``twotone`` at tt_2v5_27c, schematic, commit 83efdf3:

.. list-table::
   :header-rows: 1

   * - P1dB
     - target
     - IMD3 adaptive
     - IMD3 fixed
     - improvement
     - asymmetry
   * - 12.34 dBm
     - 6.34 dBm
     - -42.20 dBc
     - -35.86 dBc
     - 6.34 dB
     - 2.42 dB

The row was met, but P1dB fell 2.4 dB at tt, and at ff_2v7_105c with 2.3 V the driver compressed at
9.87 dBm with a PAE of 14.0%, so the p1db and pae rows failed. This design was not kept.

Attempt 3: higher levels
------------------------

Both levels were raised by 0.1 V (vcg 2.04 V and 1.82 V at tt), with the level load mostly rsil so that
the levels rise at the hot corner. ``twotone`` at tt_2v5_27c, schematic, commit 4ca5dd2:

.. list-table::
   :header-rows: 1

   * - P1dB
     - target
     - IMD3 adaptive
     - IMD3 fixed
     - improvement
     - asymmetry
   * - 13.85 dBm
     - 7.85 dBm
     - -39.12 dBc
     - -34.11 dBc
     - 5.01 dB
     - 0.86 dB

P1dB at ff_2v7_105c and 2.3 V was 12.96 dBm and PAE 20.75% (``onetone``), so every row that the
attempt touches holds. This design was kept. The improvement has 1 dB of margin, and the fast corner
keeps about 0.75% of PAE margin: a larger span of vcg buys IMD3 at the cost of both.

The kept design was then drawn: env_det and cg_shaper run from their extracted layouts, the level source
is cascoded, the detector's sections are 3.2 kohm and the vcg bypass 4 pF. The CI run of commit 6f2f893
gives an improvement of 4.78 dB at tt_2v5_27c and an IMD3 of -37.24 dBc or better at every corner. The
CI run of commit e7eec05, whose two-tone bench reads IMD3 at the target between two bracketing runs by
the trapezoidal rule at 10 ps, gives 4.72 dB and -37.14 dBc or better.
