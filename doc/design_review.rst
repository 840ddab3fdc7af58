Design review findings
======================

The plan was reviewed before design work by reviewers who had only the specification, the plan and the
locked limits, and later by a second reading of the plan. Each finding below came with a failing case.
The table gives the fix taken and the run that now covers it. The typical corner is covered for every
finding. The other corners come with the corner runs of the whole configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim budget did not close at ss, -40 C, over 40 samples. The cell devices, gm/I of 17 per
       volt and a 2 nm L error per instance were left out.
     - high
     - The replica equals the whole CS pair, both built from 20 um unit instances. The sense loads
       are 4 : 1 from equal rppd units.
     - ``trim`` bench, ``iq_trim`` and ``iq_untrimmed`` with 40 samples at each corner
   * - R2
     - The DAC range and rounding failed at the code ends. A missing itrim ended silently at code 0.
     - high
     - I = Iu (36 + code), a switched half step, a vcs diode one tenth of the cell, and ``trim_sat``
       at code 0 or 31.
     - ``trim`` bench (its first sample also searches without itrim and prints
       ``trim_sat_without_itrim``), ``system`` bench
   * - R3
     - A fixed vcg low starved the CS device at the current crest at ss, -40 C.
     - high
     - Both vcg levels come from a replica CG device sitting on a replica CS drain, so they follow the
       CG threshold with its body effect.
     - ``onetone`` prints ``cs_drain_min_v`` at P1dB, ``envelope`` prints both vcg levels
   * - R4
     - The peak VDS check used the wrong vcg and the wrong worst corner.
     - medium
     - Threshold-tracking vcg, and vdspeak runs in both adapt_en states.
     - ``vdspeak`` prints both modes
   * - R5
     - The balun model put its Q resistance in the drain's DC path.
     - medium
     - Loss as a parallel resistance Q wL with 0.3 ohm of series DC resistance, k stated in the balun
       file, 1.2 dB budgeted for the output balun.
     - ``balun`` check prints loss and feed resistance, ``onetone`` prints ``drain_dc_v``
   * - R6
     - The two-tone bench set drive, but the rows set output power.
     - medium
     - The drive is adjusted in each mode until the total output is within 0.1 dB of P1dB - 6 dB.
     - ``twotone`` prints both modes' output powers
   * - R7
     - The envelope delay budget did not add up (6.8 ns against 6 ns).
     - medium
     - Two detector poles near 200 MHz, the vcg pole above 100 MHz, 4 ns in all. The first cut lags
       8.3 ns at tt, so the budget is still open and listed.
     - ``envelope`` prints the delay (stretch row ``envelope_delay``) and the ripple rejection
   * - R8
     - The trim bench as first planned could not give the figure that iq_trim defines.
     - medium
     - The trim bench runs the whole macro and strobes trim_cmp in a transient at each step.
     - ``trim`` bench
   * - S1
     - With the half step on during the search, the result ends 0.5 to 1.5 steps low (an exact code of
       11.4 ends at 10), up to 4% near code 0.
     - high
     - The half step is off during the search and on at every other time, in sar_trim and in the
       bench searches.
     - ``trim`` and ``system`` benches; the logic bench will check half a step over the whole range
   * - S2
     - The trim is lost at power-off, and there is no reference in the field to search again.
     - high
     - sar_trim takes a stored code (``code_in``, ``code_load``) and resets to the nominal code 11
       with the half step on.
     - Logic bench with reset and reload (not built yet)
   * - S3
     - The RF rows ran at an untrimmed quiescent current, up to 20% off at the corners.
     - medium
     - Every RF and stability bench first searches the code at DC for the nearest 12 mA at its own
       corner and prints the code and the current.
     - ``onetone``, ``twotone``, ``vdspeak``, ``stability`` print ``trim_code`` and ``trim_iq_ma``
   * - S4
     - K through two lossy baluns can hide a cell that is only conditionally stable. The first cell
       had K = 0.37 at 0.1 GHz at its own differential ports while K through the baluns was 1.56.
     - high
     - The feedback capacitor was raised from 0.6 pF to 8 pF, so the feedback acts down to 20 MHz.
       K is also taken at the cell's own ports, in both vcg states, and the worst case is reported.
     - ``stability`` bench
