Adaptive bias against fixed bias at P1dB - 6 dB
===============================================

The specification asks adaptive CG bias to improve the two-tone IMD3 at P1dB - 6 dB by at least 4 dB over
fixed CG bias at the typical corner. In the first cut the adaptive mode is worse, not better.

Attempt 1: knee placement
-------------------------

The shaper's threshold resistor was set to 4, 2 and 1 kohm (0.1, 0.05 and 0.025 V at 25 uA), which moves
the knee from about 10 dB to well below P1dB in drive. Each case ran the ``twotone`` bench at
tt_2v5_27c on the schematic, with the drive adjusted in each mode to within 0.1 dB of the target output.

.. list-table::
   :header-rows: 1

   * - threshold
     - P1dB
     - target
     - IMD3 adaptive
     - IMD3 fixed
     - improvement
   * - 4 kohm
     - 15.00 dBm
     - 9.00 dBm
     - -32.3 dBc
     - -36.3 dBc
     - -4.0 dB
   * - 2 kohm
     - 14.73 dBm
     - 8.73 dBm
     - -32.9 dBc
     - -35.3 dBc
     - -2.4 dB
   * - 1 kohm
     - 14.59 dBm
     - 8.59 dBm
     - -33.5 dBc
     - -35.2 dBc
     - -1.7 dB

The more vcg has already fallen at the test level, the lower the IMD3, and the fixed mode, which holds
vcg at its compression value (1.79 V), is best of all. In this cell the IMD3 sweet spot near
P1dB - 6 dB, where the class-AB gain expansion of the CS pair is cancelled by the onset of compression as
its drain voltage falls, lies near vcg low. Holding vcg high at mid power moves that cancellation to a
higher drive, so the IMD3 at the test level rises. The 2 kohm threshold is kept: the imd3 row holds with
2.9 dB of margin and P1dB is 14.7 dBm at 2.5 V.

The row stays open. Further attempts must change the cell's own nonlinearity at mid power, for example a
deeper class-AB bias of a wider CS pair at the same 12 mA, so that a high vcg lowers the expansion that
it now only shifts.
