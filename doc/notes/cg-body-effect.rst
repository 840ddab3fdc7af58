vcg levels above the plan's
===========================

The plan put vcg high near 1.65 V and vcg low near 1.35 V at tt. With vcg at 1.65 V the CS drains sat
at 0.64 V at 12 mA, not 0.95 V.

Cause. The CG device's source sits near 0.7 to 1 V above the substrate, so its threshold in the circuit
is about 0.85 V, not 0.5 V. The plan's V_T,CG + 1.15 V and V_T,CG + 0.85 V hold only with that
threshold.

Fix. The level node of cg_shaper is a replica CG device whose source sits on a resistor that carries
the same current, so the replica sees the same body bias. vcg = iR rs + vgs, and the CS drain at rest
sits near iR rs. The levels are 2.02 V (adaptive, undriven) and 1.74 V (fixed) at tt_2v5_27c
(``envelope`` bench).
