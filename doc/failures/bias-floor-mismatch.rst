Smallest multiplier branch under 100 nA with mismatch
=====================================================

At slow_cold the smallest multiplier branch was 111 nA nominal and 87.6 to 121.5 nA over 20
mismatch samples. Most of the spread is common to every branch: the beta multiplier's current
varies by 11% (sigma) with the mismatch of its 4/4 pfet_01v8_lvt pair, and the multiplier bias
copy of it by 8%. Larger nbias units (2/8 in place of 1/4) and four repeated copies of the
multiplier bias device in place of one with m=4 only moved the lowest sample to 96.4 nA.

The ib diode of the multiplier bias now has five units in place of six, so every unit carries
200 nA at tt, and the vcm tail resistor was shortened to keep the OTA pairs' drain room. The
lowest of 20 samples is 115.9 nA at slow_cold, held by the row branch_min. The larger currents
lowered the conveyor loop's margin at fast_hot, which the smaller MIM bypass of the sinks
(24x24) restores.
