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
   * - R9
     - Adaptive bias lost to fixed bias at tt (-2.26 dB): the cell expands at every vcg, and the
       shaper moved vcg by 30 mV at the test level.
     - high
     - A linearity map of the cell and a quasi-static calculation chose a knee that turns over within
       about 15 mV of the detector's output; a two-stage lv preamplifier ahead of a pmos steering pair
       gives it. Attempts 2 and 3 are recorded in the IMD3 note.
     - ``twotone`` (``imd3_gain`` at tt), ``make cellmap``, ``measure.quasistatic`` tests
   * - R10
     - The envelope path lagged twice its budget, and vcg rang after a supply step (0.22).
     - high
     - Faster detector (2.5 kohm loads, 3.2 kohm sections), a replica-loop vcg driver, and a cascoded
       level source in its own well, whose plate keeps a supply step off the level node.
     - ``envelope`` (``envelope_delay`` and the per-node lags), ``stability`` (``vcg_damping``)
   * - R11
     - The vcg driver collapsed at 2.3 V: vcg high 0.23 V under vdd, 0.5 V/V of supply movement.
     - medium
     - See R18.
     - ``envelope`` (``vcg_supply``, ``vcg_supply_fixed``, ``vcg_dropout``, ``vcg_headroom_v``)
   * - R12
     - K was 1.02 at the cell's own ports, in band; the common mode was not checked.
     - medium
     - K of the cell's common mode (Scc) is printed beside the differential figures. K at the cell's
       ports is 1.02 to 1.03 over 0.1 to 3 GHz, set by the resistive feedback. A 1.2 kohm shunt across
       the cs gates raised it to 1.08 in a trial but costs gain, and the fast corner's PAE has too little
       margin, so it was not taken.
     - ``stability`` (``k_min``, ``k_min_cell_cm_*``)
   * - R13
     - The cell current rose from 41 to 55 mA through the top level of the one-tone sweep.
     - medium
     - The stepped source's pwl() carried its last ramp on through the top level. The table now holds
       the top level to the end of the run.
     - ``tests/test_measure_stepped.py``, the overdrive case of ``make crossings``
   * - R14
     - The stepped sweep read each level over a window that took in the ramp to the next level.
     - low
     - The windows come from ``measure.SteppedSweep`` and end before the ramp.
     - ``tests/test_measure_stepped.py``
   * - R15
     - CI took 47 minutes on 8 cores.
     - medium
     - Shorter RF benches (10 ps one-tone sweeps of 20 ns levels, two-tone sweeps in halves side by side,
       two full two-tone runs per mode side by side with IMD3 read between them at the target, by the
       trapezoidal rule at 10 ps, within 0.21 dB of Gear's method at 5 ps and on the worse side), reltol
       1e-3 where it moved no figure by more than 0.04 dB, and a measured time-out per bench.
     - The clean-clone CI wall time; the table of Sign-off cost
   * - R16
     - ``make typical`` ran its benches one after another with no progress.
     - low
     - Its benches run in parallel and print when each starts and ends.
     - A fresh-clone run of ``make typical``
   * - R17
     - Flattening the gain cost P1dB and PAE at ff_2v7_105c and 2.3 V.
     - high
     - A lower drain load from the output balun, levels 0.1 V higher, and a level load of rsil that
       raises the levels at the hot corner. See the note on the fast corner.
     - ``onetone`` (``p1db`` and ``pae`` at every corner)
   * - R18
     - A saturation margin for the vcg driver contradicted the operating point at ss_2v3_m40c.
     - high
     - The driver is a loop around the replica: a symmetric OTA copies its sides into a pmos pass device
       that may run in triode and an nmos sink. Its dropout and supply movement are rows.
     - ``envelope`` (``vcg_dropout`` at ss_2v3_m40c, ``vcg_supply`` at every corner)
   * - R19
     - The 4 ns envelope budget did not add up per node.
     - medium
     - The lag at the detector's source, env, the level node and vcg is printed at every corner, with the
       allocations as printed rows. The total is held to 4 ns.
     - ``envelope`` (``delay_source_ns``, ``delay_env_ns``, ``delay_level_ns``, ``delay_ns``)
   * - R20
     - The CPU budget left out the model bench, its fault and the longest job.
     - medium
     - A time-out of at most 15 minutes per job, and the IMD3 at the undriven vcg taken from the cell's
       map, not from a source on the macro's vcg.
     - The table of Sign-off cost (the model bench and its fault in the CI run of commit 6a5bc3a, about
       8 job-minutes); ``make cellmap``
   * - R21
     - The fixed mode idled 10% low after a trim in adaptive mode.
     - medium
     - In fixed mode an 8.5% copy of the DAC sum is added back into it, so the vcs diode carries the same
       share more at every code.
     - ``trim`` (``iq_fixed`` with 40 samples at every corner)
   * - R28
     - ``make cellmap`` and ``make cellcheck`` stopped with "Too many parameters for subcircuit type
       env_det": their harness still gave env_det the vcs port that it had lost.
     - low
     - One harness for the cell's block runs (pa_cell and env_det with vcs and vcg held behind their
       drivers' output resistances), shared by the model bench, cellmap and cellcheck, and every block
       instance of the benches built in one place from the blocks' port lists.
     - tests/test_harness.py (each harness's deck, every instance against its subcircuit's ports);
       ``make cellmap`` and ``make cellcheck`` at tt_2v5_27c
   * - R30
     - The model's gain row compared the model with the same block runs that it was fitted on.
     - low
     - The model bench also compares the model with its own envelope path against the whole macro's
       one-tone sweep in adaptive mode, and runs the model's two-tone in both modes at its own
       P1dB - 6 dB, whose improvement at tt_2v5_27c is read beside the ``twotone`` bench's.
     - ``model`` (``model_gain_macro``, printed; ``model_imd3_gain`` at every corner)
