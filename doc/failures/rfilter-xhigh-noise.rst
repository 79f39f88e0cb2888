Filter resistor without thermal noise
=====================================

In .noise the 80 kohm res_xhigh_po gave 1.9 nV/rtHz at 1 Hz instead of the 36 nV/rtHz of 4kTR. ngspice
turns the resistor's voltage-dependent body into a behavioural resistor, which makes no noise, and
only the two heads of about 220 ohm remain. A res_high_po of the same value gives 36.7 nV/rtHz. The
same body also led the solver to false operating points (xhigh-false-op.rst). The filter resistor is
now a res_high_po_0p35 of l=79.4 (80 kohm at tt), which costs about 28 um2 of extra poly and keeps
every resistor of the filter in .noise.

The vref_y filter in biasgen keeps its 16 Mohm of res_xhigh_po, because res_high_po of that value
would take about 25,000 um2. Its body noise is therefore missing from .noise. By hand it is
515 nV/rtHz below the 155 Hz corner of that filter, and it reaches vout only above the 1 kHz corner
of the output filter, where it has fallen to 80 nV/rtHz at 1 kHz and 8 nV/rtHz at 10 kHz, about
2.5 uV integrated from 10 Hz to 100 kHz.
