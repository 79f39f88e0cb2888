Power-good on the return from a fast dip
========================================

In a 50 us dip to 0.5 V with 1 us edges at slow_cold, nothing in the start-up circuit can act once
the supply is below about 0.8 V. dwell kept its charge, pgood sat at the dipped supply and followed
the return up to 1.51 V before the detector pulled it low (startup_dip at dip = 0.5 before the
change). A supply condition built from a tap of vdd against top does not help by itself, because
top is still near 0.75 V on the return and the tap is above it.

pgood is now a NOR of waiting and supply_low, and supply_low is the inverse of ok, a node on a MIM
capacitor that charges from a bias-sized current once the comparator reads the supply good. Three
faults were met on the way. ok is left about 0.2 V above the dipped supply, so the inverter read it
high and held supply_low low through the return, and pgood rose to 1.17 V. A capacitor from vdd
to supply_low with a weak pull-down lifts it with the return, but with a small capacitor and equal
NOR devices pgood still reached 0.71 V. A weak series pull-up in the NOR then left pgood near
0.6 V through the dip, because no gate had the drive to discharge it at 0.5 V, so a 2 Mohm keeper
now holds pgood low. pgood stays below 5 mV from the bottom of the dip (probe of startup_dip at
dip = 0.5, slow_cold, multiplier extracted).
