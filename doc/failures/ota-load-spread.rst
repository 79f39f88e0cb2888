Small OTA load mirrors spent the spread budget
==============================================

With load mirrors of two 4/5 in series in OTA1 and OTA2, spread_mc rose to 0.0058 to 0.0064 of
vout against 0.00667. The mismatch of a load mirror reaches Z as a current that the source
degeneration does not divide, and the current offset of Z is multiplied by M·K at vout. Two 8/10
in series bring it back to 0.0047 with the mirror pole near 200 kHz.
