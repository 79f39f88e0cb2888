CCII pair and bypass gates against the loop margin
==================================================

Widening the CCII input pair to 40/4 pushed its tail out of saturation, so the pair is 80/2. Two
bypass gates on each degenerated sink left the CCII loop with 40.7 degrees at fast_hot, so each sink
has one 30/20 gate.
