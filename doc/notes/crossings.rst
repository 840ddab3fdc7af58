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

With the package and the code-dependent steering tail
-----------------------------------------------------

The same ``make crossings`` was run again on the circuits and benches of commit 456a7df, with the package
of the test board in every bench:

.. list-table::
   :header-rows: 1

   * - bench
     - ss, 2.3 V, -40 C, bcs
     - ff, 2.3 V, 105 C, wcs
   * - idle: supply current
     - 16.9 mA
     - 12.4 mA
   * - startup: Iq after the ramp, share of 12 mA
     - 1.10
     - 0.83
   * - stability: least K, vcg damping
     - 1.016, 0.71
     - 1.029, 0.71
   * - trim: code, error after trim, error in fixed mode, untrimmed error
     - 5, 0.13%, 1.24%, +10.1%
     - 31, 0.35%, 0.65%, -17.1%
   * - env_det block: lag of env, ripple rejection
     - 0.98 ns, 34.0 dB
     - 1.40 ns, 40.5 dB
   * - cg_shaper block: vcg high, vcg low, supply movement
     - 1.77 V, 1.58 V, -11 mV/V
     - 2.17 V, 2.11 V, +360 mV/V
   * - onetone: P1dB, PAE at P1dB, gain
     - 13.14 dBm, 24.1%, 13.8 dB
     - 12.57 dBm, 22.2%, 13.0 dB

The fast hot crossing now trims to code 31, the end of the DAC's range, where sar_trim raises trim_sat
and the trim procedure rejects the part, although the current itself came within 0.35% of 12 mA. The
reference runs about 20% low there, as before, and the steering tail, iu/4 (32 - code), lowers vcg high as
the code rises, which lowers the cell's current at vcg high during the search and moves the code up by
one or two steps (17 to 19 at ss_2v3_m40c). Code 30 had been one step from the end. This is listed in
signoff/pending; a wider DAC, or a search that holds vcg at a level that does not follow the code, would
restore the margin.

The shaper's block bench at the fast hot crossing shows vcg within 0.13 V of the 2.3 V supply and a
supply movement of 360 mV/V. That bench feeds the shaper from an ideal reference, which does not fall with
the wcs resistors as cs_bias's does; in the whole driver vcg sits at 1.92 V undriven there (``idle``), and
the driver's own supply row is held by the envelope bench at the three corners.

At 2.7 V and P1dB + 6 dB (``overdrive``) the peak VDS of the sg13_hv CG is 3.32, 3.33 and 3.18 V at tt, ss
and ff, and that of the sg13_lv CS 1.28, 1.16 and 1.34 V, the last still over 1.32 V.

With the reference of commit 21fac4b
------------------------------------

The reference's xr1 now sits under a diode-connected twin of xr2, with a longer rref (note on the
drain-source voltages outside the RF pair), and the choice of rref rests on how the MOS devices and the
resistor pair at each corner. The same ``make crossings`` was run again on the circuits and benches of
commit 1814921 (12 minutes 19 seconds, 12.5 CPU-minutes):

.. list-table::
   :header-rows: 1

   * - bench
     - ss, 2.3 V, -40 C, bcs
     - ff, 2.3 V, 105 C, wcs
   * - idle: supply current
     - 16.8 mA
     - 12.4 mA
   * - startup: Iq after the ramp, share of 12 mA
     - 1.09
     - 0.83
   * - stability: least K, least common-mode damping
     - 1.015, 0.68
     - 1.029, 0.53
   * - trim: code, error after trim, error in fixed mode, untrimmed error
     - 6, 1.04%, 2.19%, +9.3%
     - 31, 0.01%, 0.29%, -16.8%
   * - trim without itrim: code, trim_sat
     - 0, 1
     - 0, 1
   * - env_det block: lag of env, ripple rejection
     - 0.98 ns, 34.0 dB
     - 1.40 ns, 40.5 dB
   * - cg_shaper block: vcg high, vcg low, supply movement
     - 1.77 V, 1.58 V, -11 mV/V
     - 2.17 V, 2.11 V, +360 mV/V
   * - onetone: P1dB, PAE at P1dB, gain
     - 12.97 dBm, 24.2%, 14.1 dB
     - 12.55 dBm, 23.0%, 13.3 dB

The fast hot crossing still trims to code 31 with trim_sat raised (listed in signoff/pending), the
current itself within 0.01% of 12 mA; the reference change did not move it off the end of the range. At
2.7 V and P1dB + 6 dB (``overdrive``) the peak VDS of the sg13_hv CG is 3.36, 3.37 and 3.20 V at tt, ss
and ff, and that of the sg13_lv CS 1.26, 1.13 and 1.33 V, the last still over 1.32 V (listed).
