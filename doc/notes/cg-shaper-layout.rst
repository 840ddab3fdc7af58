Layout of cg_shaper
===================

cg_shaper is drawn by ``layout/cg_shaper.py``, a KLayout script that places the kit's SG13_dev PCells
(pmos, pmosHV, nmos, nmosHV, rppd, cmim, ptap1, ntap1 and via_stack) and routes them from a net table.
``make layout`` writes ``build/gds/cg_shaper.gds``. Every device size is set in the ``SIZES`` table at
the top of the script, the nets of every device in ``NETS``, and the order of the devices in the lists
``PMOS_LINES``, ``NMOS_LINES`` and ``RESISTORS``. A new size is one edit in ``SIZES``, and the rows,
straps, risers and bus move with it.

.. image:: ../cg_shaper_layout.png

The picture is made by ``make pictures`` (``layout/snapshot.py``) from the GDS of commit a709de0.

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
     - xpk
     - own well on pa
     - level cascode under xpa and next to xq1, both drains on lvl
   * - pmos, lower line, fourth
     - dummy, xq1, xq2, xq2, xq1, dummy
     - own well on ss
     - common-centroid quad of the steering pair
   * - pmos, lower line, fifth
     - dummy, xdm, xda, xdb, xm2, dummy
     - vdd
     - diodes together, pass device next to its diode xdb
   * - pmos, upper line, first
     - dummy, xpt, xpp, xpa, xpa, xpp2, xpc, xpb, dummy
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
     - dummy, xre, xrr, dummy, xrpe, xrpr, dummy, xrt, xrs, xrl, xrls
     - ptap1
     - preamplifier loads side by side between dummies, the level load and the replica resistor together

A device named twice in a row is drawn as two halves with half the width and half the fingers
(xa1, xa2, xb1, xb2, xq1, xq2, xc1, xc2, xe1, xe2 and xpa). LVS merges parallel devices, so the
schematic keeps one instance of each. A dummy copies one finger of its neighbour and has its gate,
source and drain on the row's tap net, which is the well's net in a pmos row. The dummy bars of the
resistor group are shorted in Metal1 and tied to vss. The sources of xa1, xb1, xb2, xq1, xq2 and
xpk are on their well's net and drop straight to the row's ntap1 strip, which carries that net (sp,
sb, ss or pa) to its riser. Each well is spaced at least 1.8 um from the next one.

xpk has a well of its own on pa, so the junction of its drain (lvl) faces pa, which xcpa holds, and
not vdd. It stands in the lower line, under the first half of xpa and next to xq1, so the lvl risers
of both drains are short and reach the bus without crossing the upper line. xnb is only 2 um
wide, too short for the three straps of the lv row, and is drawn as a row of its own beside it.

Source and drain columns carry one Metal2 strap per net across the row, and the gates of each device
are joined by a poly bar and rise to one Metal2 track per net above the row. Columns on the row's tap
net drop straight to its strip. Each net of a row then has one Metal3 riser through its straps and
tracks, which ends on the net's Metal4 bus track when the net leaves the row. Each riser takes the
leftmost free place in its span, and the risers whose spans end first are placed first. The script
assigns the strap and track heights, the riser positions and the bus tracks itself, and stops with an
error when a row has too many straps for its fingers or a riser finds no room.

The rsil level load (xrls) has nine bends, which the kit's rsil PCell cannot draw. The script draws it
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

The block is 99.4 um by 96.8 um (9618 um2). ``signoff run -j 2 signoff/cg_shaper.toml`` on commit
a709de0 found no DRC error in the kit's KLayout deck, matched LVS (41 devices and 7 ports, after the
halves and fingers were merged and the dummies dropped), extracted 546 fF of wiring capacitance, and
caught the planted fault in LVS. The whole run took 37 s. The extracted netlist of that run holds
33 fF of wiring capacitance on lvl.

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
     - 2.055 V
     - 2.039 V
     - 1.919 V
   * - vcg, fixed (vcg_low_v)
     - 1.817 V
     - 1.795 V
     - 1.785 V
   * - change of vcg with vdd, adaptive (vcg_supply_mv_per_v)
     - -14.1 mV/V
     - 0.4 mV/V
     - -20.5 mV/V
   * - change of vcg with vdd, schematic
     - -14.1 mV/V
     - 0.4 mV/V
     - -20.5 mV/V
   * - lag of vcg behind env at 10 MHz (vcg_lag_ns)
     - 2.38 ns
     - 2.32 ns
     - 2.40 ns
   * - lag of vcg behind env, schematic
     - 2.25 ns
     - 2.18 ns
     - 2.33 ns
   * - gain from env to vcg at 10 MHz (vcg_gain)
     - 7.5
     - 9.8
     - 2.2
   * - mean vcg during the lag run (vcg_mid_v)
     - 1.893 V
     - 1.852 V
     - 1.865 V
   * - supply current (idd_ma)
     - 1.65 mA
     - 1.47 mA
     - 1.75 mA

The schematic rows come from ``signoff sim -j 2 signoff/cg_shaper.toml block --schematic`` on the same
commit, and agree with the extracted ones in vcg_high_v, vcg_low_v and idd_ma to the printed digits.
The vcg_supply row (at most 100 mV/V either way at every corner) is met at all three corners. The
layout adds 0.07 to 0.14 ns to the lag of the schematic. The gain is lowest at ff_2v7_105c, where the
whole swing from vcg high to vcg low is 0.13 V against 0.24 V at tt_2v5_27c. The run has no mismatch.

In fixed mode the tail diode carries no current, and the operating point at ss_2v3_m40c then fell back
to a transient one. The bench gives the tail node a starting guess (``.nodeset``), after which every
operating point converges directly, with the same figures.
