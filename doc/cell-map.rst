Linearity map of pa_cell
========================

The adaptive CG bias can only improve IMD3 if vcg moves with the envelope so as to cancel the gain and
phase change of the cell. The linearity map gives that change directly: the gain and phase of pa_cell
against drive, with vcg held at a set of values around its two levels. The trajectory vcg(envelope), the
class-AB depth and the drain load are chosen from the map with the quasi-static calculation below, and
the ``twotone`` bench on transistors decides.

Testbench
---------

The ``cellmap`` bench (benches/cellmap.py, run from the configuration signoff/records/cellmap.toml, which
is not part of CI) simulates pa_cell between the board baluns of benches/baluns.spice, in the harness of
the model bench's block runs (``rfbench.cell_harness``). env_det loads the CS gates and is loaded in turn
by the shaper's input. vcs and vcg are held by sources behind the output resistances of their drivers, 50
ohm for the vcs diode and 120 ohm for the shaper's driver, into the cell's own vcg bypass. 120 ohm was
the value when these records were made. The model bench now reads the driver at 160 to 210 ohm over the
corners, and the block runs take 180 ohm. The DAC code is searched at DC for 12 mA of cell current with
cs_bias and cg_shaper in place and the shaper driving vcg as in the undriven macro, and is then held for
every vcg. vcs at each held vcg comes from an operating point of the same DC deck. The nodes carry the
estimated wire loads of the top level.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - drive
     - single tone at 2.4 GHz from 50 ohm, available power -20 to +4 dBm, 2 dB steps up to -6 dBm and 1 dB steps above
   * - levels
     - 40 ns each with 1 ns ramps, preceded by one undriven level for Iq
   * - reading window
     - 20 ns (48 carrier periods), ending where the ramp to the next level begins
   * - time step
     - 5 ps
   * - vcg at tt_2v5_27c
     - 1.60, 1.70, 1.80, 1.90, 2.00 and 2.10 V
   * - vcg for the code search
     - the shaper's own, undriven
   * - vcg offset at the other corners
     - +76 mV at ss_2v3_m40c and -75 mV at ff_2v7_105c, the shift of the CG device's V_GS at 6 mA

The offset is added to every vcg value, because both vcg levels track the CG threshold. Each vcg value is
one ngspice run, and two run at a time. The bench writes one row for each vcg and level:

.. list-table::
   :header-rows: 1

   * - column
     - content
   * - vcg_v
     - held vcg (V)
   * - input_dbm
     - available power of the source (dBm)
   * - output_dbm
     - power of the fundamental in the 50 ohm load (dBm)
   * - gain_db
     - output_dbm - input_dbm
   * - phase_deg
     - phase of the output fundamental against the source EMF (degrees), unwrapped along the sweep
   * - supply_ma
     - mean current of the cell's supply, the centre tap of the output balun (mA)
   * - iq_ma
     - the same current on the undriven level
   * - cs_drain_min_v
     - least voltage at either CS drain in the window (V)

The map of one corner is made and documented by::

    make cellmap CORNER=tt_2v5_27c         # build/cellmap/tt_2v5_27c.csv
    make cellmap-doc CORNER=tt_2v5_27c     # the tables below and doc/cell_map.png

``VCG="1.65 1.75 ..."`` replaces the list of tt values. At tt_2v5_27c (commit c51f50f, with cs_bias in
every run) each run took about 7.5 minutes, and the whole map 22.6 minutes on two processes
(45 core-minutes). Within every window the output power moved by at most 0.003 dB, so the levels are
settled. With vcs held behind the diode's output resistance the whole map took 8.5 minutes on two
processes (16.8 CPU-minutes) and ``make cellcheck`` 1.7 minutes at tt_2v5_27c.

The ``cellcheck`` bench of the same configuration runs the same circuit with two equal tones at 2.395
and 2.405 GHz, at four held vcg values and fixed drives, and reads them as the ``twotone`` bench does
(100 ns of settling, then one beat period of 100 ns). ``make cellcheck CORNER=tt_2v5_27c`` writes
build/cellmap/tt_2v5_27c-check.csv, which ``make cellmap-doc`` sets beside the calculation.

The tables and the plot below are those of commit c51f50f, which chose the shaper's trajectory, and the
cell has changed since. The map of the present cell at tt_2v5_27c (``make cellmap`` in the new harness)
gives P1dB from 11.53 dBm at 1.60 V to 16.28 dBm at 2.10 V, an expansion of 0.71 to 1.34 dB, and a
quiescent current from 9.82 to 12.26 mA at code 10.

Map at the typical corner
-------------------------

.. include:: generated/cell-map-gain-tt_2v5_27c.rst

.. image:: cell_map.png

At every vcg the gain expands before it compresses, by 0.65 dB at 1.60 V and 1.17 dB at 2.10 V, with
its peak between -5 and -2 dBm of drive. A lower vcg expands less, has less gain and compresses earlier:
P1dB falls from 15.90 dBm at 2.10 V to 12.09 dBm at 1.60 V. The phase rises by 1.8 to 3.3 degrees up to
the gain peak, and at high vcg falls again into compression, by 4.8 degrees at 2.10 V. The quiescent
current at the one code moves from 10.0 mA at 1.60 V to 12.5 mA at 2.10 V, about 4.9 mA per volt,
through the CS drain voltage. The CS drains fall to 0.09 to 0.11 V at P1dB at every vcg.

Quasi-static two-tone calculation
---------------------------------

``measure.quasistatic`` predicts the two-tone IMD3 of a vcg trajectory from a map. The complex gain
G(drive, vcg) is interpolated linearly in dB and degrees against drive in dBm and against vcg. Below the
lowest level the gain of the lowest level holds, and a drive above the highest level or a vcg outside
the map is an error. The trajectory gives vcg against the envelope's power, in dBm of available input
power, as a fixed value, a function or a table. vcg may follow the envelope delayed by a lag.

Two equal tones 10 MHz apart are taken as one complex envelope about the lower tone over one beat
period (1024 points). Each point is scaled by the gain at its envelope and vcg, and the Fourier
components of the result give the two tones (bins 0 and 1) and the lower and upper third-order products
(bins -1 and 2). P1dB of a trajectory is read as the ``twotone`` bench reads it, from single tones at
the bench's sweep levels (-16 to +4 dBm) with the gain referred to the two lowest. The two-tone drive
for a given total output is found by bisection to within 0.001 dB.

The calculation has no memory other than the lag. It leaves out the envelope path's own filtering and
the settling of the cell's bias nodes at the beat rate, and it takes the AM-PM of the map as it is,
which vcg cannot correct. It is checked in tests/test_measure_quasistatic.py against polynomial
amplifiers with known two-tone answers, with and without AM-PM and with a lagging gain control.

Predicted IMD3 at the typical corner
------------------------------------

.. include:: generated/cell-map-imd3-tt_2v5_27c.rst

The calculation agrees with the two-tone runs of the cell at held vcg (first table) within 0.4 dB on the
worse product, and it is pessimistic at high vcg. The runs show the lower product 0.24 to 0.65 dB above
the upper one, a memory effect that the calculation does not have. Held at 1.79 V, the first cut's vcg
low, the calculation gives -35.25 dBc at 8.71 dBm of total output. At that level the ``twotone`` bench
gave -35.31 dBc for the fixed mode of the whole driver (``signoff sim signoff/shapacg.toml twotone
--corner tt_2v5_27c`` at commit c51f50f, which also gave P1dB 14.71 dBm and -33.05 dBc in adaptive mode).

A fixed vcg is best at its own P1dB - 6 dB at the low end of the map, because a lower vcg both expands
less and moves the test level down. At 1.79 V the IMD3 minimum of the fixed mode lies 1.6 dB above its
own test level.

A ramp that falls linearly from 2.00 V between 16 and 5 dB under its own P1dB drive holds the
single-tone gain within 0.15 dB up to -4 dBm of drive for a drop of 0.30 V, and within 0.3 to 0.5 dB for
the other drops. Without lag the ramps improve IMD3 over the fixed mode at their low end by 4.4 to 8.8 dB
at the same output. With a lag of 4 ns the improvement is 4.0 to 6.7 dB, and with 8 ns it is 3.0 to
4.9 dB, the upper product being the worse one.

The cost is P1dB. Its gain reference is taken at vcg high, while the cell compresses at vcg low, so every
ramp lowers P1dB at tt_2v5_27c and 2.5 V, from 14.71 dBm in the first cut's adaptive mode to between 11.2
and 14.2 dBm (12.9 dBm for the 0.30 V drop). The first cut's worst P1dB, at ff_2v7_105c and 2.3 V, had
0.46 dB of margin, so a ramp of this kind also needs more P1dB from the drain load or a smaller drop.
These figures are a calculation from the map, not a simulation of the driver.
