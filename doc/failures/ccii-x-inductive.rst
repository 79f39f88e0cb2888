CCII X terminal needed a large damping resistor
===============================================

With the large X and Z sink gates on the first-stage output, the X terminal looked strongly
inductive, and the conveyor loop needed 10 to 20 kohm in series with the base capacitor (43 degrees
at 10 kohm). An NMOS follower at 0.66 uA now drives the sink gates, and the first stage was made
larger, so 3 kohm of damping gives 53 to 67 degrees.
