Envelope path delay
===================

The envelope path from rfin to vcg must lag the 10 MHz beat by at most 4 ns. The first cut lagged
10.5 ns (``envelope`` bench at tt_2v5_27c, two tones of -9 dBm each). Probing each node's 10 MHz
component at -3 dBm per tone gave the share of each stage.

.. list-table::
   :header-rows: 1

   * - node
     - first cut
     - after the changes below
   * - detector source (srf)
     - 1.3 ns
     - 1.3 ns
   * - env, after the two RC sections
     - 4.2 ns
     - 3.3 ns
   * - level node of cg_shaper
     - 7.8 ns
     - 6.1 ns
   * - vcg
     - 10.3 ns
     - 8.1 ns

Causes. The two RC sections load each other, so their delay is 3RC rather than 2RC. The level node's
resistance must charge the follower's gate capacitance through the vsg-cancelling pmos diode, so the
follower's 0.4 pF appears on the level node. The follower itself ran at 700 uA against the 10 pF
bypass.

Changes made. The RC sections use 7 kohm instead of 10 kohm. The level node runs at 400 uA with a
2.48 kohm replica source resistor, and the follower at 1 mA.

The path still lags 8.3 ns at tt_2v5_27c, 8.7 ns at ss_2v3_m40c and 7.4 ns at ff_2v7_105c (``envelope``
bench with the 2 kohm threshold, all three corners). The remaining fix is to drive the follower's gate from a buffer rather
than from the level node through the pmos diode, or to give up the vsg cancellation and let the
follower's own pmos threshold into vcg. This is listed as open in signoff/pending.
