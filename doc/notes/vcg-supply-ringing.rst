vcg ringing after a supply step
===============================

With the replica-loop driver, a 50 mV supply step of 1 ns rise made vcg overshoot by 3.8 mV and then
dip 0.8 mV below its new level within 2 ns in fixed mode. The fitted ringing mode (``stability`` bench,
``measure.settling``) had a damping ratio of 0.29 at 240 MHz at tt_2v5_27c. The loop itself was well
damped: its response from the level node to vcg showed no peaking.

Cause. The step reached the level node through the drain-to-well junction of the pmos current source
that feeds it. The junction capacitance put a fast kick of 5 to 6 mV on the level node, and the loop,
whose bandwidth is near 300 MHz, passed the kick and its fast recovery to vcg.

Fix. The level source is cascoded. The cascode sits in its own n-well tied to its source, and a 1 pF
plate on the source returns the charge that the step pushes through the source device's junction. The
damping became 0.68 at tt_2v5_27c, 0.65 at ss_2v3_m40c and 0.80 at ff_2v7_105c (schematic, both modes).
An RC between the current source and the level node was tried first and dropped, because its resistor
loaded the level node above 80 MHz and lengthened the envelope path from 3.4 ns to 7.8 ns.

The detector's reference had a related fault. Its 0.2 pF filter on the common mode of the CS gates
delayed envref against env, so a supply step, which moves the gates through the cell's feedback, gave
env - envref a transient that the preamplifier magnified. Without the filter env and envref move
together.
