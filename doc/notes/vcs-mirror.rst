Cell current above ten vcs diodes
=================================

With the DAC scaled for 1.2 mA in the vcs diode at the nominal code, the cell drew 14.5 mA instead of
12 mA (``idle`` bench at tt_2v5_27c). The trim would then have landed near code 2 and lost most of its
range on the low side.

Cause. The diode runs at a drain voltage of 0.53 V, while the cell's CS devices sit at about 1 V under
the cascode. Drain-induced barrier lowering of the 0.13 um devices adds about 20%.

Fix. The DAC's pmos mirror is 1 : 3.17 instead of 1 : 4, so the nominal code 11 with the half step gives
12.08 mA. The offset still moves with process and temperature, which the trim absorbs.
