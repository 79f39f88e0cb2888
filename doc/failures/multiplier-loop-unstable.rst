Multiplier loop without a dominant pole
=======================================

The multiplier loop had -45 degrees of phase margin at 567 kHz. The damping resistor, the lag of X
(24 degrees at 100 kHz), the Z node and the v4 node added their phase with no dominant pole. About
5000 um2 of nfet gate at v4 puts a pole near 20 kHz, and the margin is now 60 to 68 degrees over the
corners. C_eq holds its value only to about 20 kHz as a result.
