Output step from the current of the X hold
==========================================

The first hold of X while byp is high was 0.22 Mohm of res_high_po and a switch. The conveyor's own
offset without mismatch is 7.4 to 10.3 mV (dc bench with X printed, byp low, four locked corners),
so the hold drew about 45 nA at slow_cold. The Z copy carried the same current into the chain, which
railed, and when byp fell the chain's recovery moved vout by +1.6 mV for about 0.2 ms. startup at
slow_cold settled in 1.24 ms against 1.15 ms before, and the 2.5 ms ramp showed +2.3 mV.

The resistor is now 0.66 Mohm (l = 600), which draws about 15 nA at the same offset, and X still
returns from the start-up edge with a time constant of about 70 us. vout then stays within 1 mV when
byp falls, and startup at slow_cold settles in 0.36 ms (signoff sim, multiplier extracted).
