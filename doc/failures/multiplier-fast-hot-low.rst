Multiplier loop unstable at fast, hot and low supply
====================================================

At ff, 125 C and 1.62 V the multiplier loop had -43.7 degrees of margin and vout sat 4.8 mV above vbg.
vcm rose to 0.975 V there, and OTA3's long PMOS loads needed 1.18 V of source-gate voltage, which left
its input pair 13 mV of drain voltage. OTA4's out+ cascode was in triode as well, because its gate
came from a low-gm/ID diode whose voltage stayed put while the PMOS thresholds fell. OTA3's loads are
now at gm/ID 15, and OTA4's cascode has a bias branch of its own, which gives 67.3 degrees there
(doc/attempts/fast_hot_low.rst).
