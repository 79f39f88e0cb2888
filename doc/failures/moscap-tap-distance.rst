MOS capacitor too far from its body tap
=======================================

The first drawn nfet_01v8 of 50/20, used as a capacitor, had one body tap at its left edge, and
Magic's full rules flagged the far side of its diffusion at 21.7 um from that tap (LU.2 allows at
most 15 um). Every device whose diffusion runs more than 10 um along the row now has a second tap
at its right edge.
