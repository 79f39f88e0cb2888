Spike on vbg when the bypass opened
===================================

The start-up bench showed a 33 mV spike on vbg, about 2 ns long, at the moment the bypass opened,
which put the start_core figure at the bypass time (1.0125 ms). The minimum-size gate driver swung the
bypass PMOS gate in about a nanosecond, and its gate charge reached vbg, a divider tap with about
10.5 kohm of source impedance, through the 10 kohm bypass resistor. The driver now has long devices
and a 4/8 nfet gate capacitor, which spreads the charge over a slower edge.
