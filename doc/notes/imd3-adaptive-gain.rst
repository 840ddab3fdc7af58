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

The slow and fast corners
-------------------------

The specification holds the improvement at tt_2v5_27c only. Runs of commit 805d831 gave 5.0 dB at
ss_2v3_m40c and 0.6 dB at ff_2v7_105c, where the steering pair did not steer at rest and the knee was a
third as steep as at tt. The cause is given in the note on the adaptive span at the corners. Each
attempt below was first judged by the shaper's static curve and the quasi-static calculation, then by
the ``twotone`` bench with ``TWOTONE_COMPARE=1``, which runs both modes at any corner.

Attempt 1: third stage and steering pair on vdd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A third preamplifier stage was added, the steering pair was halved to 20 um and put in a well on vdd,
and the level cascode's gate diode was lengthened (1 um by 1.5 um) so that the cascode stays saturated
at ff. The threshold resistor stayed rppd. ``twotone --corner ff_2v7_105c --schematic`` on the working
tree of that design (not committed):

.. list-table::
   :header-rows: 1

   * - corner
     - P1dB
     - IMD3 adaptive
     - IMD3 fixed
     - improvement
   * - ff_2v7_105c
     - 13.42 dBm
     - -38.61 dBc
     - -34.07 dBc
     - 4.54 dB

The 4 dB that the corners are held to was met at ff with 0.5 dB to spare. The quasi-static calculation
gave 5.8 dB at ff, 5.0 dB at ss with the knee 4 mV later than its best place there, and 6.8 dB at tt
with the knee 4 mV earlier than its best.

Attempt 2: rsil threshold
~~~~~~~~~~~~~~~~~~~~~~~~~

The threshold resistor became rsil (0.5 um by 20.5 um, 300 ohm at 27 C), so that the knee moves up where
it is hot and down where it is cold. The quasi-static calculation gave 6.8, 6.1 and 6.0 dB at tt, ss and
ff. The ``envelope`` bench on the schematic gave a lag of 3.19, 3.44 and 2.95 ns (4 ns allowed), but
the ``stability`` bench gave a vcg damping of 0.44 at tt and 0.47 at ff, under the row's 0.5. The long
cascode-gate diode made pcg a high-impedance node (about 10 kohm), and the supply step reached vcg
through it. This design was not kept.

Attempt 3: stiff cascode gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cascode gate diode went back to a short device (2 um by 0.75 um) fed 100 uA instead of 25 uA, which
holds pcg at 0.73 to 0.76 V with a quarter of the impedance. ``TWOTONE_COMPARE=1 signoff sim
signoff/shapacg.toml twotone --corner CORNER`` at commit d253586, extracted env_det and cg_shaper:

.. list-table::
   :header-rows: 1

   * - corner
     - P1dB
     - IMD3 adaptive
     - IMD3 fixed
     - improvement
     - asymmetry
   * - tt_2v5_27c
     - 13.77 dBm
     - -38.11 dBc
     - -33.61 dBc
     - 4.50 dB
     - 1.82 dB
   * - ss_2v3_m40c
     - 12.98 dBm
     - -41.62 dBc
     - -35.62 dBc
     - 6.00 dB
     - 0.83 dB
   * - ff_2v7_105c
     - 13.38 dBm
     - -40.07 dBc
     - -34.00 dBc
     - 6.07 dB
     - 0.15 dB

The slow and fast corners gained 1.0 and 5.5 dB, but the typical corner, where the specification's
row is judged, lost 0.2 dB against 805d831 (4.7 dB). The quasi-static calculation had
put the knee at tt about 4 mV earlier than its best place and the one at ss near its best. The vcg
damping was 0.56, 0.77 and 0.68 at tt, ss and ff.

Attempt 4: threshold at its place for the typical corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rsil threshold resistor was lengthened from 20.5 um to 22.5 um (330 ohm at 27 C), which moves the
knee about 1.5 mV later at every corner. The quasi-static calculation gave 7.5, 5.7 and 5.9 dB at tt,
ss and ff (6.8, 6.1 and 6.0 dB in attempt 3). The same runs at commit da8b4e3:

.. list-table::
   :header-rows: 1

   * - corner
     - P1dB
     - IMD3 adaptive
     - IMD3 fixed
     - improvement
     - asymmetry
   * - tt_2v5_27c
     - 13.77 dBm
     - -39.35 dBc
     - -33.60 dBc
     - 5.75 dB
     - 1.63 dB
   * - ss_2v3_m40c
     - 12.97 dBm
     - -41.20 dBc
     - -35.63 dBc
     - 5.57 dB
     - 2.66 dB

The ``envelope`` bench then found the vcg driver's dropout at ss_2v3_m40c at 0.160 V, over the row's
0.15 V (0.136 V at 805d831). The cascode gate of attempt 3 had raised pa to 1.84 V there, so xpa ran
out of headroom before the driver did once the supply fell. This design was not kept, and ff was not
run.

Attempt 5: cascode gate for both corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cascode-gate diode became 3 um by 0.5 um at 100 uA, which puts pcg at 0.60, 0.65 and 0.56 V at tt,
ss and ff. xpa keeps 0.57 V at ss with 2.3 V and xpk 0.39 V at ff (saturation voltages 0.35 and
0.30 V). The same runs at commit f9fc871:

.. list-table::
   :header-rows: 1

   * - corner
     - P1dB
     - IMD3 adaptive
     - IMD3 fixed
     - improvement
     - asymmetry
   * - tt_2v5_27c
     - 13.78 dBm
     - -39.30 dBc
     - -33.59 dBc
     - 5.71 dB
     - 1.63 dB
   * - ss_2v3_m40c
     - 13.08 dBm
     - -41.09 dBc
     - -35.23 dBc
     - 5.86 dB
     - 1.86 dB
   * - ff_2v7_105c
     - 13.38 dBm
     - -40.21 dBc
     - -33.97 dBc
     - 6.23 dB
     - 0.77 dB

This design is kept. The rows that the change touches are listed in the note on the adaptive span at
the corners.

With the package and the traps
------------------------------

The package of the test board and the second-harmonic traps (note on the second-harmonic traps) changed
the cell's expansion at the slow corner. The same two-tone runs at commit 2766994, with the package and
traps in every bench (``TWOTONE_COMPARE=1 signoff sim signoff/shapacg.toml twotone --corner CORNER``):

.. list-table::
   :header-rows: 1

   * - corner
     - IMD3 adaptive
     - IMD3 fixed
     - improvement
     - asymmetry
   * - tt_2v5_27c
     - -44.20 dBc
     - -36.51 dBc
     - 7.69 dB
     - 5.79 dB
   * - ss_2v3_m40c
     - -39.24 dBc
     - -41.11 dBc
     - -1.87 dB
     - 1.96 dB
   * - ff_2v7_105c
     - -42.25 dBc
     - -34.90 dBc
     - 7.35 dB
     - 0.50 dB

At ss_2v3_m40c the fixed mode gained 6 dB and the adaptive mode lost 2 dB. The model's block runs at that
corner show why: at vcg 1.88 V and -5 dBm of drive the cell now expands by 0.3 dB over its small-signal
gain, against 0.9 dB without the package, and the shaper still moved vcg by its whole 0.22 V span. The
adaptive mode therefore compressed the gain by about 0.35 dB where the fixed mode's own expansion was
already small. Two-tone runs of the model fitted at each corner, with vcg high, the knee and its
steepness changed one at a time, put the span that suits each corner at 0.09 to 0.14 V at ss_2v3_m40c and
at 0.2 V or more at ff_2v7_105c. A span that follows rsil cannot do this, because the res corners pair
high sheet resistance with cold (ss) and low with hot (ff): the shaper's probe at this commit reads the
level node's swing at 0.171 V at ss and 0.184 V at ff, a ratio of 0.93 where rsil's temperature
coefficient alone would give 0.64.

Attempt 6: steering tail from the trim code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim code measures the CS device at the corner. It is highest where the device is slow and cold
(17 at ss, 10 at tt, 5 at ff), which is where the cell expands least. The shaper's steering tail in
cs_bias became iu/4 (32 - code), a binary set of sinks switched by the complement of the code, in place
of a fixed 40 uA. The span became 0.126, 0.214 and 0.259 V at ss, tt and ff. Because the trim runs in
adaptive mode at vcg high, the lower vcg high at ss moved its code from 17 to 19, which also raised the
fixed mode's current there. The same runs at commit 74d61ce, and the model bench at each corner:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - IMD3 adaptive
     - IMD3 fixed
     - improvement
     - asymmetry
     - model's improvement
   * - tt_2v5_27c
     - 11
     - -43.38 dBc
     - -37.00 dBc
     - 6.39 dB
     - 4.29 dB
     - 9.96 dB
   * - ss_2v3_m40c
     - 19
     - -43.30 dBc
     - -41.92 dBc
     - 1.38 dB
     - 0.83 dB
     - 2.02 dB
   * - ff_2v7_105c
     - 5
     - -42.46 dBc
     - -35.01 dBc
     - 7.44 dB
     - 0.53 dB
     - 5.42 dB

With the span now set by the code, the fixed-mode share of cs_bias no longer fitted. It was 8.5% of the
DAC sum, sized for the 0.17 V that vcg low used to give up at every corner, and six trim samples at
ff_2v7_105c left the fixed mode 1.4 to 5.0% low against the 5% row. The share became a copy of the
steering tail, iu/5 (32 - code), switched on in fixed mode, so that it follows the span. Six samples at
each corner at commit 10f9f37 then gave -2.5 to -0.3% at tt, -1.6 to 1.4% at ss and -2.1 to -0.7% at ff.
The share also sets the fixed mode's current in the two-tone runs above, which are therefore repeated at
the final commit in the record of the corners (below).

Attempt 7: earlier knee
~~~~~~~~~~~~~~~~~~~~~~~

The model fitted at ss_2v3_m40c after attempt 6 predicted -50 dBc in adaptive mode with the knee 15% lower
in drive, and at least 4.6 dB at the other corners. The threshold resistor was shortened from 22.5 um to
16 um (235 ohm at 27 C). The model then gave 5.85, 5.96 and 4.65 dB at ss, tt and ff, but the
transistors gave 0.38 dB at ss (-42.33 against -41.95 dBc), 1.94 dB at tt (-38.79 against -36.85 dBc)
and 4.87 dB at ff. The specification's row at tt was lost, so the threshold went back to 22.5 um.

Attempt 8: span and threshold at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three variants of attempt 6 were run at ss_2v3_m40c only:

.. list-table::
   :header-rows: 1

   * - variant
     - code
     - IMD3 adaptive
     - IMD3 fixed
     - improvement
   * - 8.6 uA fed back into the steering tail, span iu/4 (26.5 - code), 0.09 V at ss
     - 21
     - -42.66 dBc
     - -42.88 dBc
     - -0.22 dB
   * - threshold resistor 19 um (280 ohm)
     - 19
     - -42.91 dBc
     - -41.98 dBc
     - 0.93 dB
   * - threshold resistor 26 um (385 ohm)
     - 19
     - -42.33 dBc
     - -41.90 dBc
     - 0.43 dB

Whatever the span and the knee, the adaptive mode at ss_2v3_m40c stays between -42.3 and -43.3 dBc, while
the model of the same corner, which has no memory, moves by 8 dB over the same changes. The fixed mode
there is already at -42 dBc. What bounds the adaptive mode is therefore not the shape of vcg but a memory
of the cell at the envelope frequency, the CS gates' bias network (5 kohm feed against about 11.6 pF, so
1.4 kohm at 10 MHz) that R23 names and that stage 5b rebuilds with the gate network of the injection.

Attempt 6 is kept. It lifts the slow corner from -1.87 to 1.38 dB and brings its sideband asymmetry
under 1.5 dB, and tt and ff keep 6.39 and 7.44 dB. The improvement at ss_2v3_m40c stays listed in
signoff/pending with its best figure, 2.75 dB in the record below, where the fixed-mode share that
follows the code is in.

The record of the corners at commit bdc2144 (``make twotone-corners``, and the ``twotone`` bench at
tt_2v5_27c), with the fixed-mode share that follows the code and the model bench of the same commit:

.. list-table::
   :header-rows: 1

   * - corner
     - IMD3 adaptive
     - IMD3 fixed
     - improvement
     - asymmetry
     - model's improvement
   * - tt_2v5_27c
     - -43.29 dBc
     - -36.85 dBc
     - 6.44 dB
     - 4.29 dB
     - 9.97 dB
   * - ss_2v3_m40c
     - -43.34 dBc
     - -40.59 dBc
     - 2.75 dB
     - 0.96 dB
     - 2.02 dB
   * - ff_2v7_105c
     - -42.31 dBc
     - -35.56 dBc
     - 6.76 dB
     - 0.73 dB
     - 5.43 dB

At tt_2v5_27c the improvement is 4.98 dB at 2 MHz tone spacing and 5.51 dB at 20 MHz (``make spacing`` on
commit 1814921, doc/generated/spacing-tt_2v5_27c.rst).

