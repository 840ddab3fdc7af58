Layout of env_det
=================

env_det is drawn by ``layout/env_det.py``, a KLayout script that places the kit's SG13_dev PCells
(nmosHV, rppd, cmim, ptap1 and via_stack) and draws the wires by hand. ``make layout`` writes
``build/gds/env_det.gds``. Every device size is set in the ``SIZES`` table at the top of the script,
and the placement is derived from the PCells that the table gives, so a new size is one edit there.

.. image:: ../env_det_layout.png

The picture is made by ``make pictures`` (``layout/snapshot.py``) from the GDS of commit 4f14f41.

Floorplan
---------

The four followers stand in one row with a dummy at each end, in the order dummy, xfp, xrp, xrn, xfn,
dummy, so that the RF pair and the reference pair share one centroid. The dummies have gate, source
and drain on vss. Three Metal2 straps cross the row: srf on the sources of xfp and xfn, sref on the
sources of xrp and xrn, and vdd on every drain. The gates rise to three Metal2 tracks (gate_p, vcs,
gate_n) above the row. A thick-oxide layer covers the whole row.

The two RC filters are drawn by one function and placed side by side to the right of the row, the srf
filter first. Each filter has its two rppd sections folded under its two cap_cmim, whose top plates
(TopMetal1) carry the filter nodes and whose bottom plates (Metal5) go to vss. The two 77 um loads lie
under the row and are fed from their left ends through Metal3, which keeps the srf wiring short. A
ptap1 strip under the row and a ptap1 ring around the block tie the substrate to vss.

Ports
-----

Every port is labelled on the pin layer of its metal in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - gate_p, vcs, gate_n
     - Metal2
     - left ends of the gate tracks
   * - vdd
     - Metal2
     - left end of the drain strap
   * - env, envref
     - Metal1
     - output heads of the two filters
   * - vss
     - Metal1
     - lower left corner of the ring

Results
-------

The block is 83.4 um by 26.6 um (2214 um2). ``signoff run -j 2 signoff/env_det.toml`` on commit 4f14f41
found no DRC error in the kit's KLayout deck, matched LVS (14 devices and 7 ports, the dummies
dropped), extracted 85.8 fF of wiring capacitance, and caught the planted fault in LVS. The
``block`` bench drives the extracted netlist at each corner's vcs level (0.53, 0.62 and 0.43 V, the
mean of the CS gates in the macro's envelope bench) with 0.13 V per tone in antiphase on gate_p and
gate_n, and loads env and envref with the level-shifter pmos of cg_shaper.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_2v5_27c
     - ss_2v3_m40c
     - ff_2v7_105c
   * - env lag at the 10 MHz beat, extracted (env_delay_ns)
     - 3.45 ns
     - 4.05 ns
     - 2.90 ns
   * - env lag, schematic
     - 3.30 ns
     - 3.90 ns
     - 2.76 ns
   * - srf lag, extracted (srf_delay_ns)
     - 1.56 ns
     - 1.81 ns
     - 1.31 ns
   * - ripple rejection from srf to env at 4.8 GHz
     - 52.3 dB
     - 55.5 dB
     - 49.0 dB
   * - env beat amplitude
     - 40.5 mV
     - 42.3 mV
     - 37.3 mV
   * - detector supply current, undriven
     - 2.1 uA
     - 0.9 uA
     - 4.2 uA

The schematic row comes from ``signoff sim -j 2 signoff/env_det.toml block --schematic`` on the same
commit. The env_delay row (at most 1.7 ns at every corner) is missed with the first-cut device sizes at all
three corners. The layout adds 0.14 to 0.15 ns to the lag of the schematic, most of it on srf. The
undriven offset env - envref is below 1e-11 mV because the run has no mismatch.

The vcs levels in ``signoff/env_det.toml`` were read from the envelope bench of the macro on the
schematic at the same three corners, with the CS gate nodes saved, and must be read again when
cs_bias changes.
