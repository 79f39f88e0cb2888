Slew boost of the op-amp oscillated
===================================

A pull on the bias line and a switched extra PMOS source, both meant to charge the 2.1 nF faster
during start-up, caused a relaxation oscillation against the loop, and the NMOS version of the switch
was starved by body effect. The boost was removed, and start-up is slew-limited by the 12 uA output
stage instead.
