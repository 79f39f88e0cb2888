Pole capacitors carried the noise of vcm
========================================

Capacitors from the Z node to vss turned the noise of the vcm level into a current at Z (23.8 uV
from the pbias sink alone). The pole capacitors return to vcm, vcm is decoupled to vss, and the
dominant pole was moved to Z so that the decoupled vcm did not pull the Z pole down to 55 kHz.
