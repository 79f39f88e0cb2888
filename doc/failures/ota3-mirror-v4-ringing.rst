v4 rang with a fast chain
=========================

With no capacitor at Z and fast OTA1 and OTA2 loads, v4 peaked near 350 kHz and the multiplier loop
had −44 degrees at 390 kHz. OTA3 is diode-connected at v4, and half of its current passes its NMOS
sink mirror (two 2/20 in series at 157 nA), whose pole near 200 kHz made the diode inductive. The
sink mirror is now two 2/5 in series, which damps v4.
