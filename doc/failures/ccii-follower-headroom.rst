CCII follower X stage out of headroom
=====================================

The first X stage, an NMOS follower under a PMOS mirror, needs the PMOS source-gate voltage of 1.1 to
1.27 V above a node at about 0.6 V, which leaves a negative drain-source voltage at slow_cold by hand
calculation. The X and Z stages were changed to common-source NMOS sinks that share one gate.
