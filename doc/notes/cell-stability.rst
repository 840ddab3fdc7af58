Conditional stability of the bare cell
======================================

The first cell had a 0.6 pF capacitor in series with each 1 kohm feedback resistor. Through the two
baluns its least Rollett K was 1.56, but at the cell's own differential ports (100 ohm reference, drains
fed through an ideal bias tee) K fell to 0.37 at 0.1 GHz and stayed below 1 up to 0.7 GHz
(``stability`` bench at tt_2v5_27c).

Cause. Below about 250 MHz the 0.6 pF capacitor opened the feedback loop, so the cell kept most of its
gain while its input, behind the 3 pF DC blocks, looked nearly open. The balun losses hid this at the
50 ohm ports.

Fix. The feedback capacitor is 8 pF, so the feedback acts down to about 20 MHz. K at the cell's own
ports became 1.02 from 0.1 to 10 GHz at the typical corner, with the gain unchanged at 2.4 GHz. The
margin is thin across the band, so the corner runs watch this row.
