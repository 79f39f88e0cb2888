Power-good from the start-up detector alone
===========================================

The first power-good was a Schmitt inverter on kick. kick falls once top drives the detector's sense
device, at about 0.6 V on top, so pgood rose 0.9 to 1.3 us after en at tt, slow_cold and
fast_hot_low. At 5 us after en the op-amp was still railed, charging vout through the closed bypass,
with top at 0.93 to 1.03 V and drive near 30 mV. The core regulated only 55 to 160 us after en, so
the hold counted from before the core was up. In a dip of the supply to 1.0 V, top stayed near 0.98 V
and kick stayed low, so pgood stayed high at the supply level. The sequencer did not restart and
the bypass stayed open through the dip.

pgood now also needs drive, the gate of the op-amp's second stage, at its working level. drive sits
there only while the loop regulates and falls near vss whenever the op-amp rails, at start-up as in
a dip. A sense device matched to the second stage's current density compares it against a
twentieth of the bias branch. A first try without a delay gave pgood two rises at tt and at
slow_cold, because the loop regulates for 1 to 2 us right after en before vout loads it, and again
while the supply returns from a dip at slow_cold. So pgood now waits 7 to 30 us for drive to hold
its level and falls without delay.
