OTA1 and OTA2 pairs out of drain room at fast, hot and low supply
=================================================================

At ff, 1.62 V and 125 C the supply rejection at 10 kHz was 36.0 dB, while vbg alone had 62.6 dB.
With one supply pin per block, OTA1 and OTA2 gave -37.1 dB there against -62 dB at tt and fast_hot.
The diode side of their input pairs had 73 mV of drain-source voltage, 4.9 mV above saturation,
because vcm rose to 0.975 V and the loads, two 8/20 in series, took 0.875 V. The tail room of the
vcm replica is an I·R drop of a constant-gm current, so it grows as T and lifts vcm at 125 C. The
pairs' current then followed the supply, and the chain multiplied it by M·K.

The vcm tail resistor was cut from 1312 to 750 um, and the load mirrors became two 8/10 in series.
The pair keeps 117 mV of margin there with the bias units at 200 nA, and psr_10k_db at fast_hot_low
is above 50 dB. The dc bench prints the margins of the OTA pairs and tails and of every conveyor
cascode and source.
