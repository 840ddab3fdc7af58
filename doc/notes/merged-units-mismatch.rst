Common-source units merged into one instance
============================================

To make the benches faster, the twenty 20 um common-source units of each side of pa_cell, the twenty of
each side of the replica in cs_bias and the four of the vcs diode were written as one instance each with
m=20 (m=4). The nominal figures did not move (P1dB 13.95 dBm, gain 13.51 dB, IMD3 -38.63 dBc at
tt_2v5_27c) and the time per time point fell by about 30%.

Failure. In the CI run of commit 903c766 the trimmed quiescent current missed its row: 6.48% at
ss_2v3_m40c sample 16, six of the 120 samples over 5%, and the fixed-mode error 7.34% with 14 over,
against 2.92% and 4.10% in the run before with separate instances.

Cause. The kit draws the spread of the gate length (2 nm) once per instance, and a 2 nm shift is 1.5% of
a 0.13 um gate whatever the width. Twenty separate units average twenty draws; one instance with m=20,
or one 400 um instance of 80 fingers, carries one. An operating point of 20 mismatch seeds at tt gave a
drain-current spread of 2.5% for the m=20 instance, 2.2% for the 400 um one and 0.77% for twenty
instances. The trim compares the replica with the cell, so their spread adds straight to the trimmed
error. The 400 um instance also has 8% less gate capacitance than twenty four-finger devices in PSP,
which moved IMD3 by 0.56 dB.

Fix. The units are separate instances again, as the kit's mismatch asks of devices that must mismatch
independently. The benches were made faster by their solver tolerance instead (record of the Sign-off
cost, section Solver tolerance).
