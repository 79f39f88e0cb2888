Supply condition late, then false, at low supply
================================================

The comparator of the supply condition first had standard pfet_01v8 devices in its mirror load and
in its second stage. With the pair's sources near 0.5 V, the mirror diode left the pair no drain
room below about 1.55 V of supply at slow_cold, so on the 2.5 ms ramp pgood rose at 1.557 V
instead of near 1.48 V. With an lvt mirror the first stage worked from about 0.8 V, but the second
stage's standard pfet then had only about 0.65 V of gate drive below 1.3 V and lost to its 10 to
28 nA pull-down, so the condition read good while top was still above the tap. pgood rose at
1.267 V, fell and rose again. Both stages now use pfet_01v8_lvt, and pgood rises once, at 1.461 V
of supply (startup_slow_ramp probe, slow_cold, multiplier extracted).
