False operating points of res_xhigh_po
======================================

A fresh operating point at some temperatures (-20, 25, 80 C at tt among them) returned vout at 3.4 V
and vbg at -140 V, and a DC sweep of temperature jumped between such points and the real one. The
body of res_xhigh_po is a behavioural resistor whose value depends on its own voltage, and Newton
steps from the default guess can land on a non-physical solution. The filter resistor, the one whose
body sits between vbg and vout, is now res_high_po (rfilter-xhigh-noise.rst), after which the
temperature bench gave no false point at tt. Every operating-point bench also sets a .nodeset of
1.2 V on vbg and vout and 1.236 V on the op-amp output, and the temperature bench solves one
operating point a temperature instead of a DC sweep.
