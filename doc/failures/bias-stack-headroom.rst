Bias stack out of headroom at 1.62 V
====================================

pfet_01v8 has a threshold of 1.0 to 1.1 V at long L, so the beta-multiplier stack of biasgen did not
fit in 1.62 V. Every bias PMOS is pfet_01v8_lvt.
