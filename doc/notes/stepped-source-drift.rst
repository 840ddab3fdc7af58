Drift of the top level of a stepped sweep
==========================================

In the one-tone sweep at tt_2v5_27c the cell current rose from 45 to 57 mA through the 40 ns of the
last level (+4 dBm), and the phase of the output moved by several degrees. A bias node that drifts at
the beat rate would be a memory effect (Linearization of CMOS Cascode Power Amplifiers Through Adaptive
Bias Control, Section III), so the cause was traced.

Cause. The stepped source is a behavioural source, ``pwl(time, ...)`` times a sine. ngspice's pwl
function does not hold its last value: it extends the last segment. The last segment of the table was
the 1 ns ramp into the top level, so the drive kept rising at that slope through the whole level, to
about 10 dB above its nominal value at the end. The two levels below it were flat within 1 mA.

Fix. The table ends with a point that holds the top level to the end of the run. The check in
``tests`` builds a stepped source and reads its value past the last point.
