Layout of env_det
=================

env_det is drawn by ``layout/env_det.py``, a KLayout script that places the kit's SG13_dev PCells
(nmosHV, rppd, cmim, ptap1 and via_stack) and draws the wires by hand. ``make layout`` writes
``build/gds/env_det.gds``. Every device size is set in the ``SIZES`` table at the top of the script,
and the placement is derived from the PCells that the table gives, so a new size is one edit there.

.. image:: ../env_det_layout.png

The picture is made by ``make pictures`` (``layout/snapshot.py``) from the GDS of commit a709de0.

Floorplan
---------

The four followers stand in one row with a dummy at each end, in the order dummy, xfp, xrp, xrn, xfn,
dummy, so that the RF pair and the reference pair share one centroid. The dummies have gate, source
and drain on vss. Three Metal2 straps cross the row: srf on the sources of xfp and xfn, sref on the
sources of xrp and xrn, and vdd on every drain. The gates rise to three Metal2 tracks (gate_p, gcm,
gate_n) above the row. A thick-oxide layer covers the whole row.

The two RC filters are drawn by one function and placed side by side to the right of the row, the srf
filter first. Each filter has its two rppd sections folded under its two cap_cmim, whose top plates
(TopMetal1) carry the filter nodes and whose bottom plates (Metal5) go to vss. The two 9.6 um loads lie
under the row and are fed from their left ends through Metal3, which keeps the srf wiring short.

The two 38 um common-mode resistors (xcm1 from gate_p, xcm2 from gate_n) lie side by side under the
loads, drawn alike and in the same direction. Their left ends rise on Metal3 to the gate_p and gate_n
tracks, and their right ends are joined in Metal1 and rise beside the first filter to the gcm track,
which reaches only the gates of xrp and xrn. A ptap1 strip under the row and a ptap1 ring around the
block tie the substrate to vss.

Ports
-----

Every port is labelled on the pin layer of its metal in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - gate_p, gate_n
     - Metal2
     - left ends of their gate tracks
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

The block is 64.2 um by 33.1 um (2122 um2). ``signoff run -j 2 signoff/env_det.toml`` on commit a709de0
found no DRC error in the kit's KLayout deck, matched LVS (16 devices and 6 ports, the dummies
dropped), extracted 73.3 fF of wiring capacitance, and caught the planted fault in LVS. The whole run
took 40 s. The ``block`` bench drives the extracted netlist at each corner's CS gate level (0.53, 0.62
and 0.43 V, the mean of the CS gates in the macro's envelope bench) with 0.13 V per tone in antiphase on
gate_p and gate_n. env and envref are loaded by the first preamplifier pair of cg_shaper (xa1, xa2 with
xrt, xre and xrr), whose 100 uA tail is fed from its own supply.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_2v5_27c
     - ss_2v3_m40c
     - ff_2v7_105c
   * - env lag at the 10 MHz beat, extracted (env_delay_ns)
     - 1.22 ns
     - 1.46 ns
     - 1.02 ns
   * - env lag, schematic
     - 1.18 ns
     - 1.41 ns
     - 0.98 ns
   * - srf lag, extracted (srf_delay_ns)
     - 0.33 ns
     - 0.39 ns
     - 0.27 ns
   * - ripple rejection from srf to env at 4.8 GHz
     - 38.0 dB
     - 40.9 dB
     - 35.0 dB
   * - env beat amplitude
     - 22.3 mV
     - 22.8 mV
     - 20.7 mV
   * - env at rest (env_dc_v)
     - 6.4 mV
     - 2.3 mV
     - 13.7 mV
   * - detector supply current, undriven
     - 5.0 uA
     - 1.6 uA
     - 11.9 uA

The schematic row comes from ``signoff sim -j 2 signoff/env_det.toml block --schematic`` on the same
commit. The env_delay row (at most 1.7 ns at every corner) is met at all three corners, with 0.24 ns
to spare at ss_2v3_m40c. The layout adds 0.04 to 0.05 ns to the lag of the schematic. The undriven
offset env - envref is below 1e-4 mV because the run has no mismatch.

The CS gate levels (vcs_dc) in ``signoff/env_det.toml`` were read from the envelope bench of the macro
on the schematic at the same three corners, with the CS gate nodes saved, and must be read again when
cs_bias changes.

Floating nets in the extraction
-------------------------------

The extracted netlist ties 8 nets to ground through ``Rfloat`` (1e15 ohm), which is how the extraction
marks a net that touches no device terminal. Each of them is the body of one of the 8 rppd resistors:
Magic gives a resistor's body (layer ``pres`` in ``flat.ext``) a node of its own, names it after the lower
left corner of the body (for example ``net_20_26_2_4`` for the first section of the srf filter, whose
body starts at x = 20.26 um, y = 2.4 um), and lists it as the body terminal of the ``rppd`` device, which
the kit's three-terminal rppd model does not have. No metal of the block floats. The dummy followers
have gate, source and drain on vss, and every resistor head is wired.

These nodes cannot be tied to vss without shorting the resistors, so the count stays at one for each
resistor. What the simulation loses is the body's own capacitance, 2.3 to 2.5 fF for each 12 um filter
section, 1.8 fF for each 9.6 um load and 7.0 to 7.2 fF for each 38 um common-mode resistor (extraction at
commit bb1cb3b), which belongs half to each end of its resistor and is left out of the extracted load of
srf, sref, the filter nodes and gcm.
