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
  saturation voltage of 0.21 V. Its output conductance (134 uS) was close to that of its load (169 uS),
  and its gain fell to 1.66. With the triode steering pair the whole curve was a third as steep as at tt.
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
     - the body effect raises the threshold to 0.98 V at ff, so xq1 stays saturated, and the smaller
       pair loads the stage that drives it less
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
   * - vcg undriven / floor / fixed mode, f9fc871
     - 2.065 / 1.817 / 1.817 V
     - 2.031 / 1.812 / 1.812 V
     - 2.034 / 1.791 / 1.790 V
   * - steepest slope of vcg against env, bb1cb3b
     - 7.8 V/V
     - 11.4 V/V
     - 2.3 V/V
   * - steepest slope of vcg against env, f9fc871
     - 15.2 V/V
     - 18.1 V/V
     - 7.2 V/V
   * - knee of the fitted model (knee_input_dbm), bb1cb3b
     - -8.77 dBm
     - -8.35 dBm
     - -7.25 dBm
   * - knee of the fitted model (knee_input_dbm), f9fc871
     - -7.98 dBm
     - -8.50 dBm
     - -7.00 dBm

The span from undriven to the fixed mode is now 0.248, 0.219 and 0.244 V, and the fast corner's fixed
mode sits on the floor of its adaptive curve as the other corners' do.

The quasi-static calculation (``measure.quasistatic``, transistor gain and phase of pa_cell at five held
vcg from the model bench at bb1cb3b, the detector's output from the same runs, the shaper's curve read
on the schematic, a lag of 3.5 ns) gave 6.0, 5.0 and 2.0 dB of improvement at tt, ss and ff before the
change and 7.4, 5.8 and 5.9 dB after it. Against the transistors it read 1.3 to 1.7 dB high at tt both
times, within 0.3 dB at ss both times, and 1.4 dB high at ff before the change but 0.3 dB low after it,
so it ranked the candidates but did not replace the two-tone runs.

Results
-------

``TWOTONE_COMPARE=1 signoff sim signoff/shapacg.toml twotone --corner CORNER`` at commit f9fc871, with
env_det and cg_shaper from their extracted layouts, against the runs of 805d831:

.. list-table::
   :header-rows: 1

   * - corner
     - P1dB
     - IMD3 adaptive
     - IMD3 fixed
     - improvement
     - improvement at 805d831
     - asymmetry
   * - tt_2v5_27c
     - 13.78 dBm
     - -39.30 dBc
     - -33.59 dBc
     - 5.71 dB
     - 4.7 dB
     - 1.63 dB
   * - ss_2v3_m40c
     - 13.08 dBm
     - -41.09 dBc
     - -35.23 dBc
     - 5.86 dB
     - 5.0 dB
     - 1.86 dB
   * - ff_2v7_105c
     - 13.38 dBm
     - -40.21 dBc
     - -33.97 dBc
     - 6.23 dB
     - 0.6 dB
     - 0.77 dB

At ff the improvement has two parts. The adaptive mode's own IMD3 fell from -37.1 dBc to -40.21 dBc, and
the fixed mode's rose from -36.5 dBc to -33.97 dBc, because the fixed mode's vcg rose from 1.763 V to
1.789 V once the backward path through the steering pair was gone. The fixed mode now holds vcg at the
floor of the adaptive curve, which is the compression-level value that the fixed mode stands for.

The rows that the change touches, each from ``signoff sim signoff/shapacg.toml BENCH --corner CORNER``
at commit f9fc871 (the trim bench with ``--samples 4``), against the figures of 805d831 in the
architecture:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - 805d831
     - f9fc871
     - bench and corner
   * - p1db, ff_2v7_105c at 2.3 V
     - at least 12 dBm
     - 13.03 dBm
     - 12.92 dBm
     - onetone, ff_2v7_105c, ``--at vdd=2.3``
   * - pae
     - at least 20%
     - 21.08%
     - 20.85%
     - onetone, ff_2v7_105c
   * - vds_hv, vds_lv
     - at most 3.63, 1.32 V
     - 2.88, 1.13 V
     - 2.74, 1.14 V
     - vdspeak, ff_2v7_105c
   * - imd3
     - at most -30 dBc
     - -37.1 dBc (ff)
     - -39.30, -41.09, -40.21 dBc
     - twotone, tt, ss, ff
   * - envelope_delay
     - at most 4 ns
     - 3.58, 3.72, 3.25 ns
     - 3.58, 3.79, 3.42 ns
     - envelope, tt, ss, ff
   * - vcg_supply
     - -100 to 100 mV/V
     - met
     - -0.9, 16.5, -2.1 mV/V
     - envelope, tt, ss, ff
   * - vcg_supply_fixed
     - -100 to 100 mV/V
     - met
     - -13.6, -4.1, -15.6 mV/V
     - envelope, tt, ss, ff
   * - vcg_dropout
     - at most 0.15 V
     - 0.136 V
     - 0.140 V
     - envelope, ss_2v3_m40c
   * - vcg_damping
     - at least 0.5
     - 0.68
     - 0.59, 0.80, 0.71
     - stability, tt, ss, ff
   * - iq_trim (4 samples)
     - at most 5%
     - met
     - 1.80%, 1.53%
     - trim, ss, ff
   * - iq_fixed (4 samples)
     - at most 5%
     - met
     - 1.08%, 2.60%
     - trim, ss, ff
   * - startup
     - 0.5 to 1.5
     - met
     - 0.91
     - startup, ss_2v3_m40c
   * - idd_idle
     - at most 28 mA
     - met
     - 15.48 mA
     - idle, tt_2v5_27c
   * - function
     - at least 10 dB
     - 12.29 dB
     - 12.25 dB
     - system, ff_2v7_105c
   * - model_gain
     - at most 0.5 dB
     - met
     - 0.14, 0.15, 0.10 dB
     - model, tt, ss, ff
   * - model_p1db
     - at least 12 dBm
     - met
     - 13.94, 13.32, 13.55 dBm
     - model, tt, ss, ff

The shaper now draws 1.84 mA at tt_2v5_27c (1.65 mA before), over the 1.5 mA that the architecture
allots to it, and the macro idles at 15.5 mA. PAE at ff_2v7_105c keeps 0.85% of margin. The envelope
lag grew by 0.07 ns at ss and 0.17 ns at ff, and the level node's share at ss (2.94 ns against the
stretch row's 2.5 ns) stays missed as before (2.87 ns). The sideband asymmetry, a stretch row of 1.5 dB,
is 1.63, 1.86 and 0.77 dB at tt, ss and ff (4.28 dB at ss before). Only ff was run for vds_hv, vds_lv,
pae and function, and only ss and ff for the trim rows, with four samples.

Crossings
---------

The shortest benches that the change can move were run again at the crossings of the ranges
(``signoff sim signoff/records/crossings.toml BENCH --corner CORNER`` at commit 0929c26), against the
figures of 571f368 in the note on the crossings.

.. list-table::
   :header-rows: 1

   * - bench
     - ss, 2.3 V, -40 C, bcs
     - ff, 2.3 V, 105 C, wcs
   * - onetone: P1dB, PAE at P1dB, gain
     - 13.10 dBm, 24.1%, 13.9 dB (13.14 dBm, 24.4%)
     - 12.23 dBm, 21.8%, 13.1 dB (12.30 dBm, 21.9%)
   * - onetone: vcg at the lowest level, at P1dB
     - 2.019 V, 1.807 V
     - 1.946 V, 1.727 V
   * - stability: least K, vcg damping
     - not run
     - 1.029, 0.71 (1.029, 0.86)
   * - cg_shaper block: vcg high, vcg low, supply movement
     - 1.77 V, 1.58 V, -11 mV/V (1.77 V, 1.58 V, -14 mV/V)
     - 2.17 V, 2.11 V, +360 mV/V (2.08 V, 2.00 V, +67 mV/V)

The block bench feeds the shaper an ideal 25 uA, so at the fast hot crossing with wcs resistors its
levels come out too high (the rsil load is high there and the reference current does not fall with it),
and with vcg 0.13 V under vdd the driver drops out and follows the supply. Now that the steering pair
steers fully and the level cascode stays saturated, the level sits higher there than before. In the
whole driver the reference falls with the same resistors, and vcg sits at 1.95 V at the lowest level of
the one-tone sweep, 0.35 V under vdd. ``overdrive`` at ff_2v7_105c gives 15.25 dBm at P1dB + 6 dB with
peaks of 3.21 V on the CG device and 1.34 V on the CS device (3.23 V and 1.36 V before), so the CS
device's overdrive case stays open as listed.
