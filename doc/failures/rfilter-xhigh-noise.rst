Filter resistor without thermal noise
=====================================

In .noise the 80 kohm res_xhigh_po gave 1.9 nV/rtHz at 1 Hz instead of the 36 nV/rtHz of 4kTR. ngspice
turns the resistor's voltage-dependent body into a behavioural resistor, which makes no noise, and
only the two heads of about 220 ohm remain. A res_high_po of the same value gives 36.7 nV/rtHz. The
noise bench now measures the transfer from a series source in the resistor's branch to vout and the
resistance itself, and adds 4kTR through that transfer to the .noise result.
