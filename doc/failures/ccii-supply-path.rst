CCII first stage carried the supply into vout
=============================================

The supply rejection at slow_cold was 38 dB. The CCII first stage's output follows vdd through its
PMOS mirror load, and the X loop holds it still, so the drain conductance of the load and of the
mirror-side input device became a supply current that moved X, and vout follows X above the filter
corner. A cascode on the mirror side of the pair and longer loads give 46.4 dB. Cascoding both input
devices raised the stage's output resistance fourfold and left the CCII loop with 5.6 degrees at
fast_hot, so only the mirror side is cascoded (doc/attempts/supply_rejection.rst).
