vcg of the model's fixed mode
=============================

The model bench first ran the model's fixed mode with vcg held at vcg low, the floor of the shaper's
static curve with adapt_en high.

Failure. At ff_2v7_105c that floor is 1.788 V, while the macro's fixed mode holds vcg at 1.762 V (the
envelope bench's vcg_low in the CI run of 6a5bc3a), so the model's fixed-mode P1dB read 13.86 dBm
against 13.56 dBm at the right vcg. At tt_2v5_27c and ss_2v3_m40c the two values agree within 1 mV.

Cause. The floor of the static curve with adapt_en high is not the fixed mode's level. In fixed mode
cs_bias turns the shaper's steering tail off, and at ff_2v7_105c the curve's floor sits 26 mV above the
level that this gives.

Fix. The bench takes vcg in fixed mode from an operating point of the same DC harness with adapt_en low,
prints it as vcg_fixed_v, and runs the model's fixed mode there; the model records take the same value.

The 26 mV came from the steering pair conducting backwards from the level node to vss while its tail
was off (see the note on the adaptive span at the corners). Since commit f9fc871 the pair sits in a well
on vdd and that path is gone, so the floor of the curve and the fixed mode's vcg agree within 1 mV at
every corner (1.791 V and 1.790 V at ff_2v7_105c). The bench still reads the fixed mode's own value.
