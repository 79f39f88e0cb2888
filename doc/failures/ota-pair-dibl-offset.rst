Offset from the drain level of OTA1's pair
==========================================

With OTA1 driving Z at the vcm level of 0.88 V while its diode sat at 0.6 V, the pair's DIBL gave
about 3 mV of offset and a shift of -2.9 mV. OTA2's output now sits at the same level, so that its
identical offset cancels OTA1's.
