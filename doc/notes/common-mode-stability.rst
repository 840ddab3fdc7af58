Common-mode stability at the cell's own pins
============================================

The specification holds the power cell to Rollett K above 1 and abs(Delta) below 1 from 0.1 to 10 GHz at
every corner. With the second-harmonic traps in (commit df9226e) the cell met this through the test
board's baluns and in differential mode at its own pins, but not in common mode at its own pins. The
``stability`` bench printed that figure and held it to nothing. The rows ``stability_cm_k`` and
``stability_cm_delta`` now hold it, worst of both vcg modes.

Fault
-----

``stability`` bench at commit c495734, common mode at the cell's own pins (drains fed through ideal chokes,
50 ohm on each pin, the package on the supplies and both trap pins):

.. list-table::
   :header-rows: 1

   * - corner
     - least K
     - largest abs(Delta)
     - differential, least K
   * - ss_2v3_m40c
     - 0.61 at 2.8 GHz
     - 1.09
     - 1.024
   * - tt_2v5_27c
     - 0.66 at 3.0 GHz
     - 1.05
     - 1.026
   * - ff_2v7_105c
     - 0.72 at 3.0 GHz
     - 1.01
     - 1.026

Both vcg modes gave the same figures within 0.01. abs(S11) of the common mode reached 1.10 near 3.2 GHz,
a negative input resistance.

Cause
-----

In common mode the CS sources are not a virtual ground. They see the vss wires in parallel with the CS
trap, and between the trap's resonance with the vss wires (near 2.4 GHz) and its own (near 4.4 GHz) that
node is capacitive. A capacitive source gives the CS pair a negative input resistance. Every lossless
node whose reactance passes through zero at the trap's frequency is capacitive just below it, so the
window cannot be tuned away, only damped. The CG drains add no loss at the cell's own pins.

A second, narrow dip near 8.5 GHz (K 0.77 at ss_2v3_m40c) comes from the supply pads. Their 0.2 pF
resonates with the dvdd wire, and chip vss, which is the CS sources' node, is loaded by that series
resonance. The dip is about 4% wide, and the bench's 40 points a decade stepped over it. The cell-port
sweep now takes 200 points a decade.

The test board's baluns terminate the common mode at their centre taps, so the locked rows, read through
the baluns, passed.

Attempts
--------

Each candidate was first judged on the cell-port deck of the ``stability`` bench with only pa_cell
changed, at ss_2v3_m40c and then at all three corners, and the survivors on the two-tone bench at
tt_2v5_27c, whose full-run decks were rerun with the candidate at the bench's own drive.

Tried and dropped on the port deck alone: series resistance in the CG gates (worse, 0.23 at 40 ohm),
an RC snubber on vcg to vss or to the trap_cg pad (0.58 to 0.72), an RC from the CS sources to vdd (0.60
to 0.75), capacitive common-mode networks at the CS gates or at the drains returned to the CS sources or
to a pin of their own (0.16 to 0.78), and an RC from the CS sources to the trap_cg pad (negative K).

1. A resistor across the CS plate and a common-mode path from the drains to vcg (0.3 pF from each drain,
   60 ohm). 16 ohm gave a common-mode K of at least 1.03 at every corner, both modes. The two-tone at
   tt_2v5_27c then gave IMD3 -36.33 dBc in adaptive mode and -34.53 dBc in fixed mode, an improvement of
   1.80 dB against 4 dB, because 16 ohm across a plate of 6.5 ohm reactance adds about 2.6 ohm at
   4.8 GHz. 24 ohm gave 2.40 dB and a K of 0.985 at ss_2v3_m40c. Dropped.

2. A damping branch of its own: a resistor and a DC block from the CS sources to a new pad, down-bonded to
   the paddle, with the drain path. Over 2 to 8 ohm, 6 to 30 pF and 0.05 to 0.4 nH the least K at
   ss_2v3_m40c was 0.83; the branch adds a resonance of its own, and the window between it and the trap
   stays capacitive. An ideal resistor of 2 ohm from the sources to the board's ground left 1.04 between
   2 and 5 GHz but 0.72 near 7 GHz, where the CG gates' trap turns inductive. Dropped alone.

3. Both, in smaller doses: 80 ohm across the CS plate (about 0.5 ohm at 4.8 GHz), the damping branch to
   its own pad damp_cs (2.7 ohm, 20 pF, four wires of 0.5 mm, a series branch of Q near 1.2 at 2.3 GHz),
   and the drain path. A grid over 60 to 120 ohm, 2 to 4 ohm, 12 to 24 pF and 0.18 to 0.3 nH at
   ss_2v3_m40c kept K above 1.03 between 2 and 5 GHz with the wires 12% short or long at 20 pF. The full
   runs of the two-tone at tt_2v5_27c gave an improvement of 4.42 dB at 60 ohm and 4.92 dB at 80 ohm, at
   the base circuit's drive. With the drain path at 60 ohm the damping of vcg after a supply step fell
   from 0.65 to 0.50 at ss_2v3_m40c, and at 300 ohm it rose to 0.86 in adaptive mode, with K still above
   1.05 between 2 and 5 GHz. This is the design.

Design
------

.. list-table::
   :header-rows: 1

   * - part
     - value
     - reason
   * - across the CS plate
     - rppd 4 x 1 um, 82 ohm
     - damps the plate's resonance with the vss wires; about 0.5 ohm more at 4.8 GHz
   * - damping branch
     - rsil 20 x 6.5 um (2.7 ohm), cap_cmim 115 x 115 um (20 pF), 0.25 ohm of route, pad damp_cs with four
       wires of 0.5 mm to the paddle (0.24 nH)
     - loss at the CS sources from about 1 to 4 GHz, a few ohm of reactance at 4.8 GHz beside the trap's
       short
   * - drain path
     - cap_cmim 14 x 14 um (0.3 pF) from each drain to a node tied to vcg by rppd 2 x 2 um (300 ohm)
     - damps the dip near 8.5 GHz; the node is a virtual ground in differential mode, which sees 0.15 pF
       across the drains

damp_cs is a pin of the macro and of the package model, bonded in every deck.

Figures
-------

``stability`` bench on the circuits of commit 5da66dc: tt_2v5_27c and ff_2v7_105c from ``signoff run`` of
that commit, ss_2v3_m40c from ``signoff sim signoff/shapacg.toml stability --corner ss_2v3_m40c`` on the
same circuits, because the job of the whole run at ss_2v3_m40c ran past its 4-minute time-out on a
machine about twice as slow as the one of the sign-off cost.
Worse of both modes:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_2v3_m40c
     - tt_2v5_27c
     - ff_2v7_105c
   * - common mode, least K, 0.1 to 10 GHz
     - 1.031 at 0.1 GHz
     - 1.034 at 0.1 GHz
     - 1.035 at 0.1 GHz
   * - common mode, largest abs(Delta)
     - 0.802
     - 0.789
     - 0.780
   * - differential, least K at the cell's pins
     - 1.024 at 2.1 GHz
     - 1.026 at 0.1 GHz
     - 1.026 at 0.1 GHz
   * - through the baluns, least K
     - 1.58
     - 1.64
     - 1.69
   * - damping of vcg after a supply step, worse mode
     - 0.68
     - 0.62
     - 0.59

The common mode's least K now sits at the 0.1 GHz edge of the band, with the differential mode's, and
below 0.1 GHz both modes keep the conditional stability of the stretch row ``stability_low``. The margin
is 0.03, under the 0.1 that the architecture asks for ahead of extraction, and it is the differential
mode's margin too.

Cost to the other rows, from the same ``signoff run`` and the ``twotone`` bench at tt_2v5_27c
(``signoff sim``) on the same circuits:

.. list-table::
   :header-rows: 1

   * - row, corner
     - commit c495734
     - commit 5da66dc
     - limit
   * - imd3, tt_2v5_27c
     - -43.29 dBc
     - -41.78 dBc
     - -30 dBc at most
   * - imd3_gain, tt_2v5_27c
     - 6.44 dB
     - 5.73 dB
     - 4 dB at least
   * - imd3_asymmetry, tt_2v5_27c
     - 4.29 dB
     - 1.69 dB
     - 1.5 dB at most (stretch)
   * - p1db, ff_2v7_105c at 2.3 V
     - 13.04 dBm
     - 12.94 dBm
     - 12 dBm at least
   * - pae, ff_2v7_105c
     - 21.09%
     - 21.75%
     - 20% at least
   * - vds_hv, ss_2v3_m40c at 2.7 V
     - 2.85 V
     - 2.90 V
     - 3.63 V at most
   * - vds_lv, ff_2v7_105c at 2.7 V
     - 1.12 V
     - 1.14 V
     - 1.32 V at most
   * - envelope_delay, ss_2v3_m40c
     - 3.81 ns
     - 3.92 ns
     - 4 ns at most
   * - model_imd3_gain, ss_2v3_m40c (listed)
     - 2.02 dB
     - 1.10 dB
     - 4 dB at least
   * - model_imd3_gain, ff_2v7_105c
     - 5.43 dB
     - 4.22 dB
     - 4 dB at least

The drain path puts 0.6 pF behind 300 ohm on vcg, which adds about 0.1 ns to the envelope lag at the slow
corner. The model's improvement falls at every corner. The listed row at ss_2v3_m40c loses 0.9 dB, and
the fast corner keeps 0.22 dB above its 4 dB.

The system bench
----------------

With the damping in, the system bench's run stopped at 3.70 us at ss_2v3_m40c (time reversal in the
cosimulation) and at 3.73 us at ff_2v7_105c (time step too small), each just after a clock edge of the
trim. Removing any one of the three damping parts, the 50 fF route of damp_cs, or one of its four wires
let the same run through, as did reltol 1e-4 or steps of at most 0.5 ns, so the stop is the solver's at
that instant. The bench now takes steps of at most 0.5 ns (commit 038daaf) and passes at every corner:
0.42% and 13.79 dB at tt_2v5_27c (the same as with 1 ns), 0.09% and 14.98 dB at ss_2v3_m40c, 0.63% and
12.52 dB at ff_2v7_105c. The 0.5 ns steps are not cheap: the trim's quiet stretches then take about two
thirds of the run's time points, and the run of 038daaf took 17 minutes 29 seconds alone at ss_2v3_m40c
(note on the sign-off time-outs).

Crossings
---------

``signoff sim signoff/records/crossings.toml stability`` at the two crossings of the ranges, on the
circuits of commit 5da66dc, worse of both modes (the record of commit 456a7df in the note on the
crossings of the ranges in brackets):

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 2.3 V, -40 C, bcs
     - ff, 2.3 V, 105 C, wcs
   * - common mode, least K
     - 1.023
     - 1.047
   * - common mode, largest abs(Delta)
     - 0.790
     - 0.792
   * - differential, least K
     - 1.016 (1.016)
     - 1.029 (1.029)
   * - damping of vcg after a supply step
     - 0.71 (0.71)
     - 0.53 (0.71)

The drain path loads vcg, so the damping of vcg falls where the devices are fast and hot, to 0.53 in
adaptive mode at the fast crossing against the 0.5 that the vcg_damping row holds at the corners.
