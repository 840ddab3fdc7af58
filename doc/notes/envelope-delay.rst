Envelope path delay
===================

The envelope path from rfin to vcg must lag the 10 MHz beat by at most 4 ns. The first cut lagged 7.4
to 8.7 ns (``envelope`` bench, all corners, commit 5b0219e): 1.3 ns at the detector's source, 3.3 ns at
env, 6.1 ns at the shaper's level node and 8.1 ns at vcg at tt_2v5_27c.

Causes. The detector's 20 kohm loads discharged the source node slowly, and its two 7 kohm sections
loaded each other. The shaper's level node sat at the height of vcg and had to charge the follower's
gate through the pmos diode that cancelled its vsg, and the follower drove 10 pF of bypass with about
100 ohm.

Changes. The detector's loads are 2.5 kohm and its sections 3.2 kohm with 80 fF. The shaper's level
node sits at the CS drain voltage (near 0.9 V), behind the preamplifier and the steering pair, and vcg
is driven by a loop whose bandwidth is near 300 MHz, against a 4 pF bypass. The knee that the IMD3 row
needs costs the preamplifier about 1 ns, which is why the level node is over its allocation.

``envelope`` bench, two tones of -9 dBm each, lag of each node behind the squared drive at rfin:

.. list-table::
   :header-rows: 1

   * - node
     - allocation
     - tt, extracted
     - ss, extracted
     - tt, schematic
     - ss, schematic
     - ff, schematic
   * - detector source
     - 0.5 ns
     - 0.54 ns
     - 0.59 ns
     - 0.52 ns
     - 0.57 ns
     - 0.42 ns
   * - env
     - 1.7 ns
     - 1.47 ns
     - 1.69 ns
     - 1.39 ns
     - 1.61 ns
     - 1.14 ns
   * - level node
     - 2.5 ns
     - 2.73 ns
     - 2.86 ns
     - 2.50 ns
     - 2.60 ns
     - 2.27 ns
   * - vcg
     - 3.7 ns (4 ns in all)
     - 3.57 ns
     - 3.71 ns
     - 3.36 ns
     - 3.48 ns
     - 3.10 ns

The extracted runs are commit 0324741 (the drawn env_det and cg_shaper), the schematic runs commit
7d68c04. The total holds at every corner, and the level node's share and the detector source's are
printed as stretch rows.
