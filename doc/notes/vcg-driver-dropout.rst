vcg driver dropout and supply rejection
=======================================

In the first cut vcg came from a pmos source follower whose 1 mA pull-up was a pmos current source from
vdd. At ss_2v3_m40c vcg high sat 0.23 V under vdd, the pull-up ran in triode, and vcg moved 495 mV per
volt of vdd (111 mV/V at tt). The level node that fed the follower sat at the height of vcg too, so its
own current source had the same lack of headroom.

Cause. A follower's output is only as stiff as the current that holds it. With 0.15 to 0.25 V left
between vcg and vdd, no pmos current source stays in saturation, so the follower's current, and with it
its vsg, followed the supply.

Fix. vcg is now set by a loop around the replica CG device. The replica is a follower from vdd on vcg,
so its source (srep) is vcg less the vgs of a CG device at rest, and an error amplifier drives vcg until
srep equals the level node. The level node sits at the CS drain voltage at rest (near 0.9 V), well
clear of vdd. The amplifier is a symmetric OTA: its level side is copied five times into a pmos pass
device and its replica side five times into an nmos sink, so vcg is pulled both ways and the pass
device may run in triode. At ss_2v3_m40c the driver keeps regulating down to about 0.15 V from vdd,
and vcg moves less than 40 mV per volt of vdd at every corner (``envelope`` bench, figures
``vcg_dropout_v`` and ``vcg_supply_mv_per_v``).

The level node also no longer follows the reference's process spread alone. Its load is mostly rsil,
whose +3100 ppm/K raises the level where the CS device needs more headroom at its current crest (fast,
hot) and lowers it where vcg comes near vdd (slow, cold). vcg high is 2.04 V at tt, 2.03 V at
ss_2v3_m40c and 1.89 V at ff_2v7_105c, so the slow corner has 0.27 V of headroom at 2.3 V.
