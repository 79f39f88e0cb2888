Output still drifting 2 ms after the bypass opened
==================================================

At slow_cold vout overshot to 1.213 V after the bypass opened and took until 3.25 ms after enable to
come within 1 mV, past the 3 ms of the start-up row. The vref_y filter (16 Mohm and 64 pF, a 1 ms time
constant) was shorted only while the start-up circuit acted, so vref_y was still rising from 0.55 V
to 0.67 V when the bypass opened. X follows vref_y, and the base capacitor turned dvx/dt into a
current that the multiplier scales up, so vout moved by R.C_eq.dvx/dt. The filter is now shorted
while byp is high as well, and vref_y is settled before the bypass opens. vout then settles 1.41 ms
after enable at slow_cold (startup bench, schematic).
