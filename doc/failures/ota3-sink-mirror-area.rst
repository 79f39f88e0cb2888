A larger OTA3 sink mirror gave one sample far off
=================================================

With the OTA3 sink mirror as two 4/10 in series (were two 2/5), against the mismatch at v4, the
dc bench gave an imbalance of 1.78 mV over signoff's 20 samples at fast_hot, but one of 60 seeds
(seed 48) put vout 133 mV below vbg, while the other 59 stayed within 9 mV. It was not found
whether that is a second operating point of the solver or a real one. The short sink mirror is
there so that the OTA3 diode at v4 does not ring (ota3-mirror-v4-ringing.rst), so the change was
dropped and the mirror stays two 2/5.
