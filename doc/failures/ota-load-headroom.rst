Degenerated OTA pair in triode with small loads
===============================================

Load mirrors of two 2/10 in series in the degenerated OTAs raised their source-gate voltage, and
at fast_hot_low the diode-side input device of OTA1 sat 35 mV inside triode. Wider loads (two 4/5,
then two 8/10 in series, twice the aspect ratio of two 8/20) keep the pair 80 mV or more in
saturation there.
