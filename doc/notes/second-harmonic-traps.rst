Second-harmonic traps at the common nodes
=========================================

The two common nodes of the differential cascode, the CS sources and vcg, carry the cell's even harmonics,
because the odd ones cancel there. Each node has a series resonance near 4.8 GHz to the package ground,
as in Linearization of CMOS Cascode Power Amplifiers Through Adaptive Bias Control, Section III.B: an
on-chip cap_cmim plate from the node to its own pin (trap_cs, trap_cg), and three bond wires from that pin
down to the package's paddle as the inductance. A bond wire is used because the extraction keeps
capacitance only, so an on-chip spiral would vanish from the extracted cell.

A trap only shows its effect when the benches model what lies between the chip and the board, so every
bench of the macro places the macro in the package of benches/package.spice. vdd, dvdd, vss and the two
trap pins each reach the board through bond wires of 1 nH and 0.1 ohm per mm. The RF pins keep their
direct connection to the baluns, whose model stands for the board and the RF pins' own wires. The block
benches of pa_cell (model, cellmap, cellcheck) have no package and tie both trap pins to their ground.

Package
-------

.. list-table::
   :header-rows: 1

   * - pin
     - wires
     - length
     - bonded to
     - L
     - R
   * - vdd
     - 2
     - 1.0 mm
     - lead
     - 0.65 nH
     - 0.05 ohm
   * - dvdd
     - 1
     - 1.0 mm
     - lead
     - 1.0 nH
     - 0.1 ohm
   * - vss
     - 4
     - 0.8 mm
     - paddle
     - 0.38 nH
     - 0.02 ohm
   * - trap_cs
     - 3
     - 0.5 mm
     - paddle
     - 0.27 nH
     - 0.02 ohm
   * - trap_cg
     - 3
     - 0.5 mm
     - paddle
     - 0.27 nH
     - 0.02 ohm

The wires of one pin are taken to couple with a mean factor of 0.3, so n of them make
L (1 + 0.3 (n - 1)) / n. Every pin carries far less current than one wire can (vss about 40 mA at P1dB and
2.7 V), so the counts are set by impedance. These lengths and counts are integration requirements of the
datasheet, and neither trap pad may be left unbonded (see below). The chip's vdd and dvdd pads with their
ESD diodes add 0.2 pF each on the chip's side of the wires. Without them the ``trim`` bench stopped on a
time step too small in one of two mismatch samples at tt_2v5_27c (commit 8cbbcc3), because the wires then
saw only the macro's own small capacitance; with them four samples at each corner and all 40 at
tt_2v5_27c passed.

The CI run of commit ca768bf still stopped the same way in the model bench's DC runs at ss_2v3_m40c, and
4 of 40 trim samples at that corner stopped at 32 ns of a 62 ns strobe step, on a logic input. The logic
inputs now carry 0.2 pF of pad capacitance each, as the supply pads do, which cured the DC runs. The trim
failures stayed (4 of 40 at ss, then 2 of 40 with KLU), and each stopped step ran through with at most
0.2 ns per point, with trap integration or with trtol 30 alike, so the trim bench now runs a strobe step
that stops early once more with at most 0.2 ns per point and prints how many steps it ran again
(``retried_steps``). All 40 samples at ss_2v3_m40c then passed, one of them with one step run again.

Design
------

.. list-table::
   :header-rows: 1

   * - part
     - value
     - reason
   * - CS sources
     - node ``source`` of pa_cell, strapped to vss by 0.05 ohm
     - estimate for two 20 um straps of Metal3 to Metal5 and their via arrays
   * - CS trap
     - cap_cmim 58 x 58 um, 5.1 pF, and 0.25 ohm to the pad
     - resonates with the 0.27 nH of trap_cs about 9% under 4.8 GHz; the 0.25 ohm is an estimate of the
       plate feed, the TopVia1 arrays and 150 um of 20 um TopMetal2
   * - vcg trap
     - cap_cmim 52 x 52 um, 4.1 pF, and 0.25 ohm to the pad
     - the plate of the old 4 pF vcg bypass, which is removed, so vcg carries the same capacitance at the
       envelope; resonates near 4.8 GHz at tt
   * - pads and routes
     - 50 fF on each trap pin
     - estimated wire loads in shapacg

sqrt(L/C) is 7 ohm for the CS trap and 8 ohm for the vcg trap, against 30 ohm for a single 1 nH wire with
1.1 pF, so a resonance that is 10% off leaves under 2 ohm of reactance instead of 6 ohm. The vcg plate puts
the node's impedance at 4.8 GHz equally high at the two extremes, the slow corner (cap_cmim 10% large)
with the wires 10% long and the fast corner (10% small) with the wires 10% short.

The CS plate is not tuned to 4.8 GHz. The two-tone IMD3 is lowest when the CS sources see a small
inductive reactance at the second harmonic and rises by several dB where the trap turns capacitive, while
the sideband asymmetry moves the other way (see the attempts below). Tuned 9% low, the CS trap stays
inductive at every corner with nominal wires, and is exactly tuned at the fast corner with short wires.

Neither trap has a designed series resistance. The resonance of the CS trap with the vss wires is damped
by the CS pair itself, whose sources are a low impedance, so it peaks at 6.5 to 8 ohm near 2.4 GHz, not at
hundreds of ohms as a trap with ideal parts would. The carrier is differential and cancels at that node.
Resistance at the CS sources costs IMD3 (attempt 3). The common-mode damping that the cell later gained
(80 ohm across the CS plate and a damping branch to its own pad) is described in the note on the
common-mode stability of the cell; the tables of this note are of the circuit before it.

Impedance of the common nodes
-----------------------------

The ``traps`` bench injects an ac current into each node of the undriven macro in its package on the test
board and reads the driving-point impedance from 1 to 6 GHz, which takes in the cell's own devices. It runs
with the package's wires at their length and 10% short and long, and once with the trap pads unbonded.
Run at commit df9226e, ``signoff sim signoff/shapacg.toml traps --corner CORNER``, magnitudes at 4.8 GHz
in ohm:

.. list-table::
   :header-rows: 1

   * - figure
     - tt_2v5_27c
     - ss_2v3_m40c
     - ff_2v7_105c
   * - CS sources, wires short / nominal / long
     - 0.73 / 1.35 / 1.88
     - 1.15 / 1.68 / 2.09
     - 0.30 / 0.81 / 1.45
   * - CS sources, trap pad unbonded
     - 4.78
     - 4.02
     - 5.62
   * - CS sources, parallel resonance
     - 7.1 at 2.35 GHz
     - 6.5 at 2.26 GHz
     - 8.0 at 2.46 GHz
   * - vcg, wires short / nominal / long
     - 0.88 / 0.32 / 0.89
     - 0.34 / 0.80 / 1.63
     - 1.71 / 0.96 / 0.34
   * - vcg, trap pad unbonded
     - 52.3
     - 52.0
     - 51.9
   * - least real part, either node, 1 to 6 GHz
     - 0.29
     - 0.29
     - 0.27

The old vcg bypass was 8 ohm of reactance at 4.8 GHz. An unbonded trap_cg pad leaves vcg with no
capacitor at all, about 52 ohm at 4.8 GHz and a negative real part above 5.5 GHz, and an unbonded trap_cs
pad leaves the CS sources on the vss wires, which costs about 14 dB of IMD3 (below).

vcg and the envelope budget
---------------------------

At the envelope the vcg trap is only its plate, the same 52 x 52 um plate as the bypass it replaces, so the
trap fits inside the envelope budget and vcg keeps it. ``envelope`` bench at ss_2v3_m40c:

.. list-table::
   :header-rows: 1

   * - figure
     - commit 805d831 (CI)
     - commit df9226e
     - budget
   * - lag at vcg
     - 3.72 ns
     - 3.78 ns
     - 4 ns
   * - lag at the detector's source
     - 0.61 ns
     - 0.68 ns
     - 0.5 ns (stretch)
   * - lag at env
     - 1.71 ns
     - 1.78 ns
     - 1.7 ns (stretch)
   * - lag at the level node
     - 2.87 ns
     - 2.94 ns
     - 2.5 ns (stretch)
   * - ripple rejection at 4.8 GHz
     - 38.7 dB
     - 19.6 dB
     -
   * - vcg dropout
     - 0.136 V
     - 0.136 V
     - 0.15 V

The envelope bench now reads the detector, the shaper and vcg from the chip's own ground, which bounces on
the vss wires at 4.8 GHz (19 mV in this run). Read from the board's ground, the same run gives a ripple
rejection of 2.5 dB, which is the bounce and not the detector, and lags of 0.56, 1.65, 2.97 and 3.80 ns at
the detector's source, env, the level node and vcg. The change of reference thus raises the first two
lags by 0.12 ns and lowers the other two by 0.03 ns. The bounce of vss and vdd still reaches env, whose
ripple at 4.8 GHz rises from 0.19 to 1.5 mV, far above the shaper's bandwidth. Against the board's ground,
vcg's own ripple at 4.8 GHz falls from 19.8 to 2.8 mV with its trap.

What the traps do
-----------------

The full-run deck of the ``twotone`` bench at ss_2v3_m40c (commit 365fd2f, drive -7.51 dBm, the first of
its runs) was rerun outside signoff with one thing changed at a time:

.. list-table::
   :header-rows: 1

   * - case
     - total output
     - IMD3
     - asymmetry
   * - no package, 4 pF vcg bypass (the circuit of commit 805d831)
     - 7.39 dBm
     - -40.02 dBc
     - 3.09 dB
   * - package, no traps, 4 pF vcg bypass
     - 5.78 dBm
     - -25.93 dBc
     - 0.54 dB
   * - package, vcg trap only
     - 6.04 dBm
     - -27.37 dBc
     - 0.60 dB
   * - package, CS trap only, 4 pF vcg bypass
     - 7.16 dBm
     - -39.20 dBc
     - 2.90 dB
   * - package, both traps, CS plate 53 x 53 um
     - 7.21 dBm
     - -40.62 dBc
     - 3.27 dB

In its package without traps the cell loses 1.6 dB of gain and 14 dB of IMD3, because the CS sources see
the vss wires at the second harmonic (series feedback, as Section III.B of the same paper says). That
would miss the imd3 row. The CS trap brings the cell back to where it was on an ideal ground, and the vcg
trap, whose node had only a bypass to a vss that now bounces, gains 1.4 dB more.

Attempts at the sideband asymmetry
----------------------------------

The stretch row holds the asymmetry to 1.5 dB at every corner. Commit 805d831 had 4.28 dB at ss_2v3_m40c.

Attempt 1, both traps tuned to 4.8 GHz at tt (CS plate 53 x 53 um, commits 365fd2f and 56e76ff,
``twotone`` bench): 3.28 dB at ss_2v3_m40c with IMD3 -40.63 dBc, and 0.87 dB at ff_2v7_105c with IMD3
-33.70 dBc, 3.4 dB worse than before, because at the fast corner the small plate turns the CS trap
capacitive.

Attempt 2, the tuning of each trap. The first full-run deck of each run of attempt 1 was rerun outside
signoff at its own drive with the length of one pin's wires changed (0.5 mm is the package's length):

.. list-table::
   :header-rows: 1

   * - corner
     - trap_cs wires
     - IMD3
     - asymmetry
   * - ss_2v3_m40c
     - 0.40 mm
     - -34.72 dBc
     - 0.41 dB
   * - ss_2v3_m40c
     - 0.45 mm
     - -38.36 dBc
     - 1.44 dB
   * - ss_2v3_m40c
     - 0.50 mm
     - -40.62 dBc
     - 3.27 dB
   * - ss_2v3_m40c
     - 0.55 mm
     - -39.59 dBc
     - 3.12 dB
   * - ss_2v3_m40c
     - 0.60 mm
     - -38.47 dBc
     - 2.15 dB
   * - ff_2v7_105c
     - 0.50 mm
     - -33.56 dBc
     - 0.84 dB
   * - ff_2v7_105c
     - 0.55 mm
     - -36.08 dBc
     - 1.14 dB
   * - ff_2v7_105c
     - 0.60 mm
     - -38.70 dBc
     - 1.56 dB

The vcg trap's wires at 0.45 mm moved nothing at ss_2v3_m40c (-40.60 dBc, 3.33 dB). The reactance of the
CS sources at the second harmonic trades IMD3 against asymmetry: where the trap is capacitive the two
sidebands come closer but both rise, and a little inductance gives the lowest IMD3. A trap exactly tuned at
ss_2v3_m40c meets the stretch row there (1.44 dB), but the cap spread of the kit then makes it capacitive
at ff_2v7_105c. The design keeps the lowest IMD3 at every corner, which puts the CS resonance 9% low
(a 58 x 58 um plate, about the 0.6 mm rows).

Attempt 3, a designed resistance. A resistor across the CS plate (24 or 32 ohm) damps the trap's
resonance with the vss wires, but adds about 2 ohm at 4.8 GHz: at ss_2v3_m40c the asymmetry fell to 1.42 and
1.50 dB with the IMD3 at -34.66 and -35.36 dBc, and the output fell 0.3 dB at the same drive.

The design, a CS plate of 58 x 58 um (commit df9226e, ``twotone`` bench at each corner):

.. list-table::
   :header-rows: 1

   * - corner
     - IMD3
     - asymmetry
     - commit 805d831 (CI)
   * - tt_2v5_27c
     - -44.83 dBc
     - 4.02 dB
     - -38.46 dBc, 1.09 dB
   * - ss_2v3_m40c
     - -38.60 dBc
     - 2.46 dB
     - -40.24 dBc, 4.28 dB
   * - ff_2v7_105c
     - -38.41 dBc
     - 1.58 dB
     - -37.14 dBc, 0.69 dB

The stretch row is still missed, now worst at tt_2v5_27c. Every design tried moves the asymmetry between
the corners rather than removing it. The reactance of the CS sources at the second harmonic sets both the
IMD3 and the asymmetry, and the kit's 10% cap spread moves that reactance by about 1.5 ohm between the slow
and fast corners. A trap of much lower sqrt(L/C)
would narrow it, but three wires of 0.5 mm with a mean coupling of 0.3 are already near the least
inductance that wires can give (six wires would give 0.21 nH against 0.27 nH). The design keeps the lowest
IMD3, which holds the imd3 row with 8 dB to spare at every corner and the improvement over the fixed mode at
7.8 dB. The traps do not reach the other memory of Section III of the same paper, the CS gates' bias at
the envelope (their 5 kohm feeds against about 11.6 pF), which the gate network of the envelope injection
will change.

Common mode at the cell's own ports
-----------------------------------

The CS trap makes the CS sources capacitive between its resonance with the vss wires and its own, and the
cell's common mode at its own ports was then only conditionally stable (K 0.58 near 3 GHz at tt_2v5_27c,
commit df9226e). The fault, its attempts and the damping that mends it are in the note on the common-mode
stability of the cell.

Device voltages
---------------

The ``onetone`` and ``vdspeak`` benches read the peak of the CS drains (vds_lv) and their least voltage from
the board's ground. With the CS sources now a node of their own, which swings at the second harmonic,
that is no longer the devices' drain-source voltage. The one-tone deck of commit 8cbbcc3 at ff_2v7_105c,
rerun outside signoff with the sources saved, gave at 12.2 dBm of output a peak of 1.119 V from ground and
1.128 V across the devices (1.136 and 1.170 V at 13.4 dBm). The benches should read v(xdut.xpa.mid_p) less
v(xdut.xpa.source).

Time step
---------

The full runs of the ``twotone`` bench take 10 ps with the trapezoidal rule. The full runs of two
``twotone`` runs with the traps in were rerun outside signoff at 5 ps, at the same drives, and IMD3 read at
the same target output between the two runs that bracket it:

.. list-table::
   :header-rows: 1

   * - run
     - step
     - IMD3
     - asymmetry
   * - ss_2v3_m40c, commit 365fd2f, three runs
     - 10 ps
     - -40.63 dBc
     - 3.28 dB
   * -
     - 5 ps
     - -40.44 dBc
     - 3.19 dB
   * - ff_2v7_105c, commit 8cbbcc3, two runs
     - 10 ps
     - -38.39 dBc
     - 1.50 dB
   * -
     - 5 ps
     - -38.09 dBc
     - 1.45 dB

With the traps in, 10 ps reads IMD3 0.2 to 0.3 dB lower than 5 ps, and the asymmetry within 0.1 dB. The
imd3 row has 8 dB of margin at every corner, so the bench keeps 10 ps, and its IMD3 reads up to 0.3 dB
optimistic. The trap does not ring for long, because its resonance with the vss wires is damped by the CS
pair. A full run took 305 s at 10 ps and 390 to 530 s at 5 ps.

Cost
----

The package costs every transient of the macro about a third more CPU time, and the traps add nothing to
that. One full two-tone run at ss_2v3_m40c (230 ns at 10 ps, commit 365fd2f) took 304 s with the package
and 228 s without it, with the same number of time points (23262 against 23009). The chip's vss becomes a
node of the matrix, and every device touches it: on 30 ns of the same run the matrix factorisation took 10.8
s against 5.3 s, and the Newton iterations rose by 14%. With ngspice's KLU solver (``.option klu``) the
same 30 ns took 37.5 s with the package against 51.0 s with the default solver (28.7 against 39.2 s
without the package), with the same time points and a waveform within 41 uV, so KLU would more than pay for
the package in every RF bench. The ``traps`` bench itself takes about 30 s a corner.

Checks
------

Each bench ran once at the corner given, ``signoff sim signoff/shapacg.toml BENCH --corner CORNER`` at
commit df9226e, on the schematic with the extracted detector and shaper, against the CI run of commit
805d831. The onetone bench at ff_2v7_105c runs both at 2.3 V and at the corner's supply.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - figure
     - commit 805d831
     - commit df9226e
     - limit
   * - twotone, ss_2v3_m40c
     - imd3_dbc
     - -40.24 dBc
     - -38.60 dBc
     - -30 dBc at most
   * - twotone, ss_2v3_m40c
     - asymmetry_db
     - 4.28 dB
     - 2.46 dB
     - 1.5 dB at most (stretch)
   * - twotone, tt_2v5_27c
     - imd3_dbc
     - -38.46 dBc
     - -44.83 dBc
     - -30 dBc at most
   * - twotone, tt_2v5_27c
     - imd3_gain_db
     - 4.72 dB
     - 7.81 dB
     - 4 dB at least
   * - twotone, tt_2v5_27c
     - asymmetry_db
     - 1.09 dB
     - 4.02 dB
     - 1.5 dB at most (stretch)
   * - twotone, ff_2v7_105c
     - imd3_dbc
     - -37.14 dBc
     - -38.41 dBc
     - -30 dBc at most
   * - twotone, ff_2v7_105c
     - asymmetry_db
     - 0.69 dB
     - 1.58 dB
     - 1.5 dB at most (stretch)
   * - onetone, ff_2v7_105c at 2.3 V
     - p1db_dbm
     - 13.03 dBm
     - 13.17 dBm
     - 12 dBm at least
   * - onetone, ff_2v7_105c
     - pae_pct
     - 21.08%
     - 21.33%
     - 20% at least
   * - vdspeak, ss_2v3_m40c at 2.7 V
     - vds_hv_v
     - 2.88 V
     - 2.85 V
     - 3.63 V at most
   * - vdspeak, ff_2v7_105c
     - vds_lv_v (from ground, see above)
     - 1.13 V
     - 1.12 V
     - 1.32 V at most
   * - envelope, ss_2v3_m40c
     - delay_ns
     - 3.72 ns
     - 3.78 ns
     - 4 ns at most
   * - stability, tt_2v5_27c
     - k_min, delta_max
     - 1.026, 0.974
     - 1.026, 0.974
     - 1 at least, 1 at most
   * - stability, tt_2v5_27c
     - vcg_damping
     - 0.68
     - 0.68
     - 0.5 at least
   * - idle, tt_2v5_27c
     - idd_ma
     - 15.16 mA
     - 15.07 mA
     - 28 mA at most
   * - trim, tt_2v5_27c, 40 samples
     - iq_error_pct, worst
     - 2.71%
     - 1.91%
     - 5% at most

The stretch row of the asymmetry is missed at tt_2v5_27c and ss_2v3_m40c and by 0.08 dB at ff_2v7_105c.
The ripple rejection of the envelope bench, a printed row, falls from 38.7 to 19.6 dB at ss_2v3_m40c.
