Layout of cg_shaper
===================

cg_shaper is drawn by ``layout/cg_shaper.py``, a KLayout script that places the kit's SG13_dev PCells
(pmos, pmosHV, nmos, nmosHV, rppd, rsil, cmim, ptap1, ntap1 and via_stack) and routes them from a net table.
``make layout`` writes ``build/gds/cg_shaper.gds``. Every device size is set in the ``SIZES`` table at
the top of the script, the nets of every device in ``NETS``, and the order of the devices in the lists
``PMOS_LINES``, ``NMOS_LINES`` and ``RESISTORS``. A new size is one edit in ``SIZES``, and the rows,
straps, risers and bus move with it.

.. image:: ../cg_shaper_layout.png

The picture is made by ``make pictures`` (``layout/snapshot.py``) from the GDS of commit f9fc871.

Floorplan
---------

The block has two halves around a horizontal Metal4 bus. The pmos devices stand above the bus, the
nmos devices and the resistors below it. Every row has its own tap strip under the devices, and a
ptap1 ring around the block is tied to vss at its left side. A thick-oxide layer covers each row of hv
devices and nothing else, so the lv pairs of the preamplifier stay thin-oxide devices.

.. list-table::
   :header-rows: 1

   * - place
     - row, left to right
     - well and tap
     - matching
   * - pmos, lower line, first
     - dummy, xa1, xa2, xa2, xa1, dummy
     - own well on sp
     - common-centroid quad of the first preamplifier pair (lv)
   * - pmos, lower line, second
     - dummy, xb1, xb2, xb2, xb1, dummy
     - own well on sb
     - common-centroid quad of the second preamplifier pair (lv)
   * - pmos, lower line, third
     - dummy, xg1, xg2, xg2, xg1, dummy
     - own well on sc
     - common-centroid quad of the third preamplifier pair (lv)
   * - pmos, lower line, fourth
     - xpk
     - own well on pa
     - level cascode under xpa and next to xq1, both drains on lvl
   * - pmos, lower line, fifth
     - dummy, xq1, xq2, xq2, xq1, dummy
     - vdd
     - common-centroid quad of the steering pair
   * - pmos, lower line, sixth
     - dummy, xdm, xda, xdb, xm2, dummy
     - vdd
     - diodes together, pass device next to its diode xdb
   * - pmos, upper line, first
     - dummy, xpt, xpp, xpa, xpa, xpp2, xpp3, xpc, xpb, dummy
     - vdd
     - every copy of ibsh in one row
   * - pmos, upper line, second
     - dummy, xtd, xtt, dummy
     - vdd
     - steering tail next to its diode
   * - nmos, first line, left
     - dummy, xc1, xc2, xc2, xc1, dummy
     - ptap1
     - cascodes in the same interdigitated quad as the error pair
   * - nmos, first line, right
     - xrep, xsk, xnd, xk1, xk2
     - ptap1
     - sink next to its diode xnd
   * - nmos, second line, left
     - xnt, xet, dummy, xe1, xe2, xe2, xe1, dummy
     - ptap1
     - error pair interdigitated, with its tail beside it
   * - nmos, second line, right
     - xnb
     - ptap1
     - cascode gate diode beside the other lv nmos
   * - right of the nmos lines
     - dummy, xre, xrr, dummy, xrpe, xrpr, dummy, xrqe, xrqr, dummy, xrt, xrs, xrl, xrls
     - ptap1
     - preamplifier loads in pairs between dummies, the level load and the replica resistor together

A device named twice in a row is drawn as two halves with half the width and half the fingers
(xa1, xa2, xb1, xb2, xg1, xg2, xq1, xq2, xc1, xc2, xe1, xe2 and xpa). LVS merges parallel devices, so the
schematic keeps one instance of each. A dummy copies one finger of its neighbour and has its gate,
source and drain on the row's tap net, which is the well's net in a pmos row. The dummy bars of the
resistor group are shorted in Metal1 and tied to vss. The sources of xa1, xb1, xb2, xg1, xg2 and
xpk are on their well's net and drop straight to the row's ntap1 strip, which carries that net (sp,
sb, sc or pa) to its riser. Each well is spaced at least 1.8 um from the next one.

The steering pair's well is on vdd for its body effect (see the note on the adaptive span at the
corners), so its common source ss has a Metal2 strap of its own and the drain junction of xq1 faces vdd.
That junction (3.8 um2 at 20 um) is a third of xpa's, and the supply step of the stability bench still
settles with the damping that the specification's row asks for.

xpk has a well of its own on pa, so the junction of its drain (lvl) faces pa, which xcpa holds, and
not vdd. It stands in the lower line, under xpp2 and next to xq1, so the lvl risers of both drains are
short and reach the bus without crossing the upper line. xnb is only 2 um
wide, too short for the three straps of the lv row, and is drawn as a row of its own beside it.

Source and drain columns carry one Metal2 strap per net across the row, and the gates of each device
are joined by a poly bar and rise to one Metal2 track per net above the row. Columns on the row's tap
net drop straight to its strip. Each net of a row then has one Metal3 riser through its straps and
tracks, which ends on the net's Metal4 bus track when the net leaves the row. Each riser takes the
leftmost free place in its span, and the risers whose spans end first are placed first. The script
assigns the strap and track heights, the riser positions and the bus tracks itself, and stops with an
error when a row has too many straps for its fingers or a riser finds no room.

The threshold resistor xrt is a straight rsil PCell (0.5 um by 20.5 um). The rsil level load (xrls) has nine bends, which the kit's rsil PCell cannot draw. The script draws it
from ten 35.5 um stripes at the minimum poly space of 0.18 um, joined by bends at alternate ends, with
the contact heads of a straight rsil PCell at both ends. This is the geometry that the kit's model
assumes for l = 35.5 um and b = 9, and extraction reports exactly those values. Both heads lie at the
bottom: the left one (lm) is joined in Metal1 to the lower head of xrl beside it, and the right one
drops to the tap strip.

The two 1 pF cap_cmim lie side by side over the right half of both pmos lines, xcib at the right end
and xcpa 2 um to its left. The Metal5 plate of each is the lower one (vdd for xcib, vss for xcpa) and
shields the pmos devices from the TopMetal1 plate (ibsh for xcib, pa for xcpa). Both plates of each
cap are brought out on tabs under the cap's lower edge, where they are stacked down to their risers.

Ports
-----

Every port is labelled on Metal4 in the top cell, at the left end of its bus track. The vss track is
also tied to the substrate ring.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - env, envref, vcg, ibsh, tail, vdd, vss
     - Metal4
     - left ends of the bus tracks

Results
-------

The block is 115.0 um by 98.3 um (11306 um2). ``signoff run -j 1 signoff/cg_shaper.toml`` on commit
f9fc871 found no DRC error in the kit's KLayout deck, matched LVS (46 devices and 7 ports, after the
halves and fingers were merged and the dummies dropped), extracted 626 fF of wiring capacitance, and
caught the planted fault in LVS. The whole run took 2 minutes on one core. The extracted netlist of
that run holds 34 fF of wiring capacitance on lvl.

The ``block`` bench drives the extracted netlist with its real load: the two 500 um sg13_hv_nmos CG
gates of pa_cell, whose sources are held at 0.9 V and drains at vdd, and the 4 pF vcg plate. ibsh is
held by a pmos diode like the reference diode of cs_bias, fed 25 uA. tail is sunk by 40 uA in adaptive
mode and left without current in fixed mode. env and envref come from sources at 10 mV (the detector's
idle output) through 3.2 kohm, as from the filters of env_det. For the lag, env rests 25 mV above
envref with 5 mV at 10 MHz on top, and the phase of the falling vcg is read over three periods after
100 ns.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_2v5_27c
     - ss_2v3_m40c
     - ff_2v7_105c
   * - vcg, adaptive, undriven (vcg_high_v)
     - 2.086 V
     - 2.037 V
     - 2.080 V
   * - vcg, fixed (vcg_low_v)
     - 1.816 V
     - 1.794 V
     - 1.817 V
   * - change of vcg with vdd, adaptive (vcg_supply_mv_per_v)
     - -10.8 mV/V
     - 4.5 mV/V
     - -8.0 mV/V
   * - change of vcg with vdd, schematic
     - -10.8 mV/V
     - 4.4 mV/V
     - -8.0 mV/V
   * - lag of vcg behind env at 10 MHz (vcg_lag_ns)
     - 2.36 ns
     - 2.36 ns
     - 2.49 ns
   * - lag of vcg behind env, schematic
     - 2.08 ns
     - 2.16 ns
     - 2.23 ns
   * - gain from env to vcg at 10 MHz (vcg_gain)
     - 12.3
     - 3.6
     - 7.6
   * - mean vcg during the lag run (vcg_mid_v)
     - 1.876 V
     - 1.804 V
     - 1.947 V
   * - supply current (idd_ma)
     - 1.84 mA
     - 1.64 mA
     - 2.01 mA

The schematic rows come from ``signoff sim -j 1 signoff/cg_shaper.toml block --schematic`` on the same
commit, and agree with the extracted ones in vcg_high_v, vcg_low_v and idd_ma within 1 mV and 0.01 mA.
The vcg_supply row (at most 100 mV/V either way at every corner) is met at all three corners. The
layout adds 0.20 to 0.29 ns to the lag of the schematic, most of it on the preamplifier's six output
nodes. At ss_2v3_m40c the lag run's 25 mV offset lies past the knee (15 to 25 mV there), so vcg sits
near its floor and the gain is low. The run has no mismatch.

The shaper draws 1.84 mA at tt_2v5_27c, over the 1.5 mA that the architecture allots to it. The third
stage takes 0.1 mA and the cascode-gate branch 0.1 mA (0.025 mA before).

In fixed mode the tail diode carries no current, and the operating point at ss_2v3_m40c then fell back
to a transient one. The bench gives the tail node a starting guess (``.nodeset``), after which the
operating points converged directly at 805d831. Since the steering pair's well moved to vdd, its common
source ss carries no current at all in fixed mode, and the fixed-mode operating point at ss_2v3_m40c
falls back to a transient one again (signoff notes it). Its vcg_low_v agrees with the schematic run
within 0.1 mV.

Floating nets in the extraction
-------------------------------

The extracted netlist ties 14 nets to ground through ``Rfloat`` (1e15 ohm), which is how the extraction
marks a net that touches no device terminal. All of them lie at y = -40.53 um, the lower edge of the
resistor bodies, and each is the body of one of the 14 resistors of the resistor row, the three dummies
included: Magic gives a resistor's body (``pres`` for rppd, ``nres`` for rsil in ``flat.ext``) a node of
its own and lists it as the body terminal of the device, which the kit's three-terminal models do not
have. No metal of the block floats. The dummy resistors have both heads joined in Metal1 and tied to
vss, and the dummy transistors have every terminal on their rail.

These nodes cannot be tied to vss without shorting the resistors, so the count stays at one for each
resistor. What the simulation loses is the body's own capacitance, 0.7 to 10.6 fF for the rppd bars
and 25.7 fF for the rsil level load xrls, which belongs half to each end of its resistor. For lvl this
is about 13 fF more than the 34 fF that the extraction puts on it.

