Crossings of the ranges
=======================

The shortest bench of each block was run once, outside CI, where the specification's ranges cross:
slow devices at -40 C with best-case passives, and fast devices at 105 C with the low supply and
worst-case passives. The overdrive case drives the cell 6 dB past its own P1dB at 2.7 V at each of the
driver's corners. The runs are ``make crossings`` (configuration ``signoff/records/crossings.toml``) on
the schematic of every block at commit 571f368, with the logs in build/crossings.

.. list-table::
   :header-rows: 1

   * - bench
     - ss, 2.3 V, -40 C, bcs
     - ff, 2.3 V, 105 C, wcs
   * - idle: supply current
     - 17.0 mA
     - 11.7 mA
   * - startup: Iq after the ramp, share of 12 mA
     - 1.12
     - 0.79
   * - stability: least K, vcg damping
     - 1.016, 0.68
     - 1.029, 0.86
   * - trim: code, error after trim, error in fixed mode, untrimmed error
     - 6, 2.07%, 1.59%, +12.2%
     - 30, 1.85%, 3.83%, -21.1%
   * - trim without itrim: code, trim_sat
     - 0, 1
     - 0, 1
   * - env_det block: lag of env, ripple rejection
     - 0.98 ns, 33.9 dB
     - 1.40 ns, 40.5 dB
   * - cg_shaper block: vcg high, vcg low, supply movement
     - 1.77 V, 1.58 V, -14 mV/V
     - 2.08 V, 2.00 V, +67 mV/V
   * - onetone: P1dB, PAE at P1dB, gain
     - 13.14 dBm, 24.4%, 13.9 dB
     - 12.30 dBm, 21.9%, 13.0 dB

Every block works at both crossings and every row that these benches carry holds. Two cases have little
margin. At the fast hot crossing the reference runs 21% low, so the trim ends at code 30 of 31, one step
from the end of the DAC's range (a mismatch sample that needs more would end at code 31 with trim_sat
raised). And the shaper's block bench, which feeds the shaper from an ideal 25 uA, shows the levels
close together there, because the rsil load is high at wcs and hot; in the whole driver the reference
current falls with the same resistors, and vcg sits at 1.80 V undriven (``idle``).

Overdrive
---------

``overdrive`` finds P1dB from a stepped sweep, then drives the cell 6 dB harder in each mode.

.. list-table::
   :header-rows: 1

   * - corner, 2.7 V
     - P1dB
     - output at P1dB + 6 dB
     - peak VDS, sg13_hv CG
     - peak VDS, sg13_lv CS
     - CS gate swing
   * - tt, 27 C
     - 14.08 dBm
     - 15.92 dBm
     - 3.40 V
     - 1.28 V
     - 1.07 V
   * - ss, -40 C
     - 13.38 dBm
     - 15.51 dBm
     - 3.40 V
     - 1.16 V
     - 0.88 V
   * - ff, 105 C
     - 13.52 dBm
     - 15.35 dBm
     - 3.23 V
     - 1.36 V
     - 1.12 V

The CG device stays within 110% of its rating. The CS device exceeds it at the fast corner: its drain
peaks at 1.36 V in adaptive mode and 1.34 V in fixed mode against 1.32 V, because the CS drain rises
past vcg less the CG threshold while the CS is off at the crest of a swing this large. This case is
listed as open. At 12 dBm output, the condition of the specification's row, the CS peak is held by the
``vdspeak`` bench at every corner.

The cell current no longer drifts through the top level of a sweep: that drift came from the stepped
source, not from the circuit (see the note on the stepped source).
