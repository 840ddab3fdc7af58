Adaptive span at the corners
============================

At commit 805d831 the adaptive CG bias improved the two-tone IMD3 at P1dB - 6 dB by 4.7 dB at
tt_2v5_27c and 5.0 dB at ss_2v3_m40c, but by only 0.6 dB at ff_2v7_105c (adaptive -37.1 dBc, fixed
-36.5 dBc). There vcg moved by 0.13 V (1.890 V undriven, 1.763 V in fixed mode) against 0.22 V at the
other corners, and its fall was spread over more than twice the detector output.

Cause
-----

The shaper's static curve (vcg against an offset added to env, in the DC harness of the model bench
with the schematic blocks) was read together with the currents of the steering pair and the level
cascode at each corner.

.. list-table::
   :header-rows: 1

   * - quantity at rest, commit 805d831
     - tt_2v5_27c
     - ss_2v3_m40c
     - ff_2v7_105c
   * - steering tail into lvl / into vss
     - 32.8 / 4.0 uA
     - 36.0 / 0.0 uA
     - 13.4 / 23.1 uA
   * - xq1 gate (pr), source (ss), drain (lvl)
     - 0.30, 1.07, 0.99 V
     - 0.28, 1.15, 0.93 V
     - 0.30, 0.95, 0.93 V
   * - gain of the first preamplifier stage
     - 2.56
     - 3.18
     - 1.66
   * - steepest slope of vcg against env
     - 7.8 V/V
     - 11.4 V/V
     - 2.3 V/V
   * - env offset from 90% to 10% of the fall
     - 0 to 35 mV
     - 15 to 30 mV
     - -30 to 40 mV

Three things failed together at the fast hot corner, where the thresholds of both pmos flavours are
lowest (0.31 V lv, 0.49 V hv at 105 C):

- The steering pair did not steer at rest. xq1 feeds the level node from a gate near 0.3 V, and with a
  0.49 V threshold its drain on lvl (0.93 V) lay above its gate by more than a threshold, so xq1 ran in
  triode with 22 mV across it and xq2 took 23 of the 37 uA tail. vcg sat 70 mV under the value that full
  steering gives (1.959 V). In fixed mode the same pair conducted backwards from lvl to vss (3.9 uA),
  which put the fixed mode's vcg 26 mV under the floor of the adaptive curve (see the note on the model's
  fixed-mode vcg).
- The first preamplifier stage had no headroom. Its input sits at env, near 0 V, so its sources sit one
  lv threshold above it (0.45 V at ff), and its 0.31 V output left 0.14 V across the devices against a
  saturation voltage of 0.21 V. Its output conductance (134 uS) was that of its load, and its gain fell
  to 1.66. With the triode steering pair the whole curve was a third as steep as at tt.
- The level cascode xpk ran in triode once lvl rose. Its gate comes from an lv nmos diode, 0.41 V at ff,
  so xpk had 0.25 V across it against 0.32 V of saturation voltage. lvl then lagged the steering current
  by 0.9 ns at 10 MHz, against 0.36 ns at tt.

The other suspects were measured and ruled out. The steering tail from cs_bias is 36.9, 36.1 and
36.6 uA at tt, ss and ff. The level load (rppd and rsil) is 5.18, 4.74 and 5.50 kohm, highest where it
is hot, as intended. The detector gives 34, 37 and 30 mV at -5 dBm of drive, so its level moves the
knee by less than a dB. vcg high follows the CG threshold (2.04, 2.03, 1.89 V), as the architecture
asks, and was lowered at ff only by the lost tail current.

Fix
---

The change is in cg_shaper alone (commits d253586, da8b4e3 and f9fc871). cs_bias and env_det are
unchanged.

.. list-table::
   :header-rows: 1

   * - device
     - before
     - after
     - reason
   * - xq1, xq2
     - 40 um, well on ss
     - 20 um, well on vdd
     - the body effect raises the threshold to 0.98 V at ff, so xq1 stays saturated; the smaller pair
       loads the stage that drives it less
   * - xpp3, xg1, xg2, xrqe, xrqr
     - none
     - a third lv pmos stage, 100 uA, 4.4 kohm rppd loads
     - gain where the first stage has none to give, and a lighter load on the second stage
   * - xrt
     - rppd 2 um by 2 um
     - rsil 0.5 um by 22.5 um
     - +3100 ppm/K moves the knee up at the hot corner and down at the cold one, and the length puts
       it where the typical corner gains most
   * - xpb, xnb
     - 25 uA, 2 um by 0.5 um
     - 100 uA, 3 um by 0.5 um
     - the cascode gate sits at 0.60, 0.65 and 0.56 V at tt, ss and ff, so xpk stays saturated at ff
       (0.39 V across it) and xpa at ss with 2.3 V (0.57 V), and it is stiff enough that vcg's damping
       after a supply step holds

The static curve read by the model bench (``signoff sim signoff/shapacg.toml model --corner CORNER``,
extracted blocks, file ``shaper_curve.txt``) before and after the change:

.. list-table::
   :header-rows: 1

   * - figure
     - tt_2v5_27c
     - ss_2v3_m40c
     - ff_2v7_105c
   * - vcg undriven / floor / fixed mode, bb1cb3b
     - 2.040 / 1.818 / 1.818 V
     - 2.033 / 1.814 / 1.814 V
     - 1.890 / 1.788 / 1.762 V
   * - vcg undriven / floor / fixed mode, da8b4e3
     - 2.064 / 1.815 / 1.815 V
     - 2.027 / 1.807 / 1.807 V
     - 2.033 / 1.790 / 1.789 V
   * - steepest slope of vcg against env, bb1cb3b
     - 7.8 V/V
     - 11.4 V/V
     - 2.3 V/V
   * - steepest slope of vcg against env, da8b4e3
     - 15.2 V/V
     - 18.1 V/V
     - 7.2 V/V
   * - knee of the fitted model (knee_input_dbm), bb1cb3b
     - -8.77 dBm
     - -8.35 dBm
     - -7.25 dBm
   * - knee of the fitted model (knee_input_dbm), da8b4e3
     - -7.98 dBm
     - -8.59 dBm
     - -7.00 dBm

The span from undriven to the fixed mode is now 0.249, 0.220 and 0.244 V. The model's rows hold at
da8b4e3 (gain error 0.14, 0.15 and 0.10 dB, P1dB of the model 13.92, 13.24 and 13.53 dBm at tt, ss and
ff).

The quasi-static calculation (``measure.quasistatic``, transistor gain and phase of pa_cell at five held
vcg from the model bench at bb1cb3b, the detector's output from the same runs, the shaper's curve read
on the schematic, a lag of 3.5 ns) gave 6.0, 5.0 and 2.0 dB of improvement at tt, ss and ff before the
change and 7.5, 5.7 and 5.9 dB after it. It read the transistors' improvement within 0.2 dB at ss and
ff and about 1.5 dB high at tt, both before and after.

Results
-------

``TWOTONE_COMPARE=1 signoff sim signoff/shapacg.toml twotone --corner CORNER`` at commit d253586, with
env_det and cg_shaper from their extracted layouts:

.. list-table::
   :header-rows: 1

   * - corner
     - P1dB
     - IMD3 adaptive
     - IMD3 fixed
     - improvement
     - asymmetry
   * - tt_2v5_27c
     - TT_P1DB
     - TT_AD
     - TT_FX
     - TT_GAIN
     - TT_ASYM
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

The fixed mode's vcg at ff rose from 1.763 V to 1.789 V, because the backward path through the steering
pair is gone, and its IMD3 at ff is now -34.0 dBc against -36.5 dBc. The adaptive mode's own IMD3 at ff
improved from -37.1 dBc to -40.1 dBc.
