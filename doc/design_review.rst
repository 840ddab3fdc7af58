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
     - In fixed mode a copy of the shaper's steering tail, iu/5 (32 - code), is added to the DAC sum, so
       the share follows the span that vcg low gives up at every corner.
     - ``trim`` (``iq_fixed`` with 40 samples at every corner)
   * - R22
     - The adaptive bias bought 0.6 dB over the fixed mode at ff_2v7_105c, where the vcg span was 0.13 V.
     - high
     - A third preamplifier stage and a steering pair on vdd, so that the pair steers at rest at every
       corner. With the package in, the slow corner lost its improvement, and the steering tail became
       iu/4 (32 - code), the complement of the trim code, so the span is 0.13, 0.21 and 0.26 V at ss, tt
       and ff. The slow corner still misses (note on adaptive against fixed bias, attempts 6 to 8).
     - ``model`` (``model_imd3_gain`` at every corner); ``make twotone-corners`` (records of both modes on
       transistors at ss_2v3_m40c and ff_2v7_105c); the slow corner is listed in signoff/pending
   * - R23
     - The improvement fell to 3.6 dB at 2 MHz tone spacing.
     - medium
     - Not built yet: the CS gates' bias network is rebuilt with the envelope injection (stage 5b).
     - ``make spacing`` (records at 2, 10 and 20 MHz and against output, doc/generated)
   * - R24
     - Both modes passed -30 dBc at P1dB - 3 dB.
     - medium
     - Not built yet: envelope injection at the CS gate (stage 5b).
     - Not built yet
   * - R25
     - The sideband asymmetry at ss_2v3_m40c was 4.8 dB after full settling.
     - medium
     - Second-harmonic traps at the CS sources and at vcg, with the package of the test board in every
       bench of the macro.
     - ``twotone`` (``imd3_asymmetry`` at every corner, stretch); misses are listed in signoff/pending
   * - R26
     - The cell was only conditionally stable below 95 MHz at its own ports.
     - medium
     - The sweep at the cell's own ports starts at 10 MHz and prints its least K in both modes. K above 1
       there, or the terminations that the datasheet states, is not built yet (stage 5b).
     - ``stability`` (``k_min_low``, printed as the stretch row ``stability_low``)
   * - R27
     - CI would not have finished on a 2-core machine.
     - high
     - Benches run at most as many simulations at once as there are cores. The two-tone bench runs each
       mode's two runs side by side and reads one beat period, the one-tone and vdspeak transients are
       shorter, and the trim and model searches skip the first Newton attempt of their operating points.
       On the slower machines of now the run still misses its budget (listed as ``signoff_budget``).
     - The table of Sign-off cost (clean-clone run under ``/usr/bin/time`` and the longest job on two
       cores)
   * - R28
     - ``make cellmap`` and ``make cellcheck`` stopped with "Too many parameters for subcircuit type
       env_det": their harness still gave env_det the vcs port that it had lost.
     - low
     - One harness for the cell's block runs (pa_cell and env_det with vcs and vcg held behind their
       drivers' output resistances), shared by the model bench, cellmap and cellcheck, and every block
       instance of the benches built in one place from the blocks' port lists.
     - tests/test_harness.py (each harness's deck, every instance against its subcircuit's ports);
       ``make cellmap`` and ``make cellcheck`` at tt_2v5_27c
   * - R29
     - The extracted env_det had 8 floating nets and cg_shaper 11.
     - low
     - Every dummy resistor has both heads joined and tied to vss, and every dummy transistor has its
       terminals on its rail. Each remaining Rfloat net is a resistor's own body, which the extraction
       gives a node that the kit's three-terminal models do not have.
     - The extracted netlists (8 in env_det and 14 in cg_shaper, one per resistor); listed in
       signoff/pending
   * - R30
     - The model's gain row compared the model with the same block runs that it was fitted on.
     - low
     - The model bench also compares the model with its own envelope path against the whole macro's
       one-tone sweep in adaptive mode, and runs the model's two-tone in both modes at its own
       P1dB - 6 dB, whose improvement at tt_2v5_27c is read beside the ``twotone`` bench's.
     - ``model`` (``model_gain_macro``, printed; ``model_imd3_gain`` at every corner)
   * - R31
     - A gate feed fast enough for the injection costs about 4 dB of gain.
     - high
     - Not built yet (stage 5b).
     - Not built yet
   * - R32
     - The injection is read back by the detector.
     - medium
     - Not built yet (stage 5b).
     - Not built yet
   * - R33
     - High-Q bond-wire traps detune over the capacitor's corners.
     - medium
     - Traps of low sqrt(L/C) (three 0.5 mm wires with 5.1 and 4.1 pF), the CS trap tuned 9% low so that
       it stays inductive, and the on-chip path as a lumped 0.25 ohm in pa_cell. Transients that see the
       traps run at 5 ps or hold a recorded comparison.
     - ``traps`` (each node from 1 to 6 GHz with and without its trap, wires 10% short and long, at every
       corner)
   * - R34
     - A vcg trap would eat the envelope lag margin.
     - medium
     - The vcg trap's plate is the old bypass plate, which is removed, so vcg carries the same
       capacitance at the envelope.
     - ``envelope`` (``envelope_delay`` at every corner)
   * - R35
     - The added two-tone modes would break the CPU budget.
     - high
     - The corners' improvement comes from two-tone runs of the model in the model bench; transistors run
       both modes at tt_2v5_27c only, and at ss and ff in a make target outside CI.
     - The table of Sign-off cost (clean-clone run under ``/usr/bin/time``)
   * - R39
     - The cell's common mode at its own pins had K 0.61 near 3 GHz (ss).
     - high
     - Common-mode damping at the CS sources (damp_cs) and drains.
     - ``stability`` (``stability_cm_k``, ``stability_cm_delta``)
   * - R40
     - On machines 2.3 times slower, jobs ran past their time-outs and CI failed.
     - high
     - Two-tone runs side by side reading one settled beat period, a shorter system timeline, fewer model
       simulations at once, time-outs from loaded times.
     - The record of Sign-off cost (``.ci/run`` in a fresh clone)
   * - R41
     - sg13_lv devices outside the RF pair exceeded 1.32 V: xr1 (1.57 V), gates on dvdd (1.35 V).
     - high
     - xr1 under a diode-connected twin of xr2 (0.54 V); gates on dvdd listed as open.
     - ``vdspeak`` (``vds_lv_all``, ``vds_hv_all``)
